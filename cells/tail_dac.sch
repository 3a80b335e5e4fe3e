v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=t3}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=t2}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=t1}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=t0}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 -265 0 0 {name=p10 lab=en}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=tail_i}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=tail_q}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=vss}
T {per core: 1 mA fixed plus 4 binary bits of 133 uA at tt} -400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -250 0 0 {name=R1
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -280 0 1 {name=l1 lab=vbn}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l2 lab=gi}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 lab=vss}
T {filter keeps 2 f0 of one core off the other} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -50 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l4 lab=gi}
C {devices/lab_pin.sym} 0 -20 0 1 {name=l5 lab=vss}
T {filter 0.8 pF} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
W=43
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l6 lab=di}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=gi}
C {devices/lab_pin.sym} 320 30 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l9 lab=vss}
T {fixed 1 mA: 25 uA/um plus 8 % for the lower drain voltage} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2
W=5.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l10 lab=di}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=gi}
C {devices/lab_pin.sym} 620 30 0 1 {name=l12 lab=s0i}
C {devices/lab_pin.sym} 620 0 0 1 {name=l13 lab=vss}
T {bit 0: 1 x 133 uA} 660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=M3
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 90 0 1 {name=l14 lab=s0i}
C {devices/lab_pin.sym} 580 120 0 0 {name=l15 lab=t0}
C {devices/lab_pin.sym} 620 150 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 620 120 0 1 {name=l17 lab=vss}
T {source switch, 10 mV drop} 660 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4
W=5.75
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l18 lab=di}
C {devices/lab_pin.sym} 880 0 0 0 {name=l19 lab=gi}
C {devices/lab_pin.sym} 920 30 0 1 {name=l20 lab=s1i}
C {devices/lab_pin.sym} 920 0 0 1 {name=l21 lab=vss}
T {bit 1: 2 x 133 uA} 960 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=M5
W=4
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 90 0 1 {name=l22 lab=s1i}
C {devices/lab_pin.sym} 880 120 0 0 {name=l23 lab=t1}
C {devices/lab_pin.sym} 920 150 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 920 120 0 1 {name=l25 lab=vss}
T {source switch, 10 mV drop} 960 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M6
W=5.75
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 270 0 1 {name=l26 lab=di}
C {devices/lab_pin.sym} 580 300 0 0 {name=l27 lab=gi}
C {devices/lab_pin.sym} 620 330 0 1 {name=l28 lab=s2i}
C {devices/lab_pin.sym} 620 300 0 1 {name=l29 lab=vss}
T {bit 2: 4 x 133 uA} 660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=M7
W=4
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 390 0 1 {name=l30 lab=s2i}
C {devices/lab_pin.sym} 580 420 0 0 {name=l31 lab=t2}
C {devices/lab_pin.sym} 620 450 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 620 420 0 1 {name=l33 lab=vss}
T {source switch, 10 mV drop} 660 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M8
W=5.75
L=0.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 270 0 1 {name=l34 lab=di}
C {devices/lab_pin.sym} 880 300 0 0 {name=l35 lab=gi}
C {devices/lab_pin.sym} 920 330 0 1 {name=l36 lab=s3i}
C {devices/lab_pin.sym} 920 300 0 1 {name=l37 lab=vss}
T {bit 3: 8 x 133 uA} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 0 {name=M9
W=4
L=0.15
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 390 0 1 {name=l38 lab=s3i}
C {devices/lab_pin.sym} 880 420 0 0 {name=l39 lab=t3}
C {devices/lab_pin.sym} 920 450 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 920 420 0 1 {name=l41 lab=vss}
T {source switch, 10 mV drop} 960 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -250 0 0 {name=R2
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -280 0 1 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1500 -220 0 1 {name=l43 lab=gq}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l44 lab=vss}
T {filter keeps 2 f0 of one core off the other} 1560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -50 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=l45 lab=gq}
C {devices/lab_pin.sym} 1500 -20 0 1 {name=l46 lab=vss}
T {filter 0.8 pF} 1560 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M21
W=43
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l47 lab=dq}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l48 lab=gq}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l50 lab=vss}
T {fixed 1 mA: 25 uA/um plus 8 % for the lower drain voltage} 1860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M22
W=5.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l51 lab=dq}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l52 lab=gq}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l53 lab=s0q}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l54 lab=vss}
T {bit 0: 1 x 133 uA} 2160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 120 0 0 {name=M23
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l55 lab=s0q}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l56 lab=t0}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l58 lab=vss}
T {source switch, 10 mV drop} 2160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M24
W=5.75
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l59 lab=dq}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l60 lab=gq}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l61 lab=s1q}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l62 lab=vss}
T {bit 1: 2 x 133 uA} 2460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 120 0 0 {name=M25
W=4
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 90 0 1 {name=l63 lab=s1q}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l64 lab=t1}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l66 lab=vss}
T {source switch, 10 mV drop} 2460 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M26
W=5.75
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l67 lab=dq}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l68 lab=gq}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l69 lab=s2q}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l70 lab=vss}
T {bit 2: 4 x 133 uA} 2160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 420 0 0 {name=M27
W=4
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l71 lab=s2q}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l72 lab=t2}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l74 lab=vss}
T {source switch, 10 mV drop} 2160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M28
W=5.75
L=0.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l75 lab=dq}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l76 lab=gq}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l77 lab=s3q}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l78 lab=vss}
T {bit 3: 8 x 133 uA} 2460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 420 0 0 {name=M29
W=4
L=0.15
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 390 0 1 {name=l79 lab=s3q}
C {devices/lab_pin.sym} 2380 420 0 0 {name=l80 lab=t3}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2420 420 0 1 {name=l82 lab=vss}
T {source switch, 10 mV drop} 2460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M30
W=400
L=0.15
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l90 lab=tail_i}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l91 lab=en}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l92 lab=di}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l93 lab=vss}
T {core switch for standby: 100 um dropped 52 mV at tt and cost the ss amplitude, 400 um about 13 mV} 1260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M31
W=400
L=0.15
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l94 lab=tail_q}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l95 lab=en}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l96 lab=dq}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l97 lab=vss}
T {core switch for standby: 100 um dropped 52 mV at tt and cost the ss amplitude, 400 um about 13 mV} 2760 -50 0 0 0.2 0.2 {}
