v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 80 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=ps}
T {schmitt stack, no double edges on a slow input} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=ps}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=z}
T {schmitt stack, no double edges on a slow input} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=z}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=ps}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l12 lab=vss}
T {hysteresis feedback, 0.5 v wide} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4
W=1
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
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=in}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=ns}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l16 lab=vss}
T {schmitt stack, no double edges on a slow input} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5
W=1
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
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 lab=z}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l20 lab=ns}
T {schmitt stack, no double edges on a slow input} 1560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6
W=0.5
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
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=z}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l24 lab=ns}
T {hysteresis feedback, 0.5 v wide} 1960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M7
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 250 0 0 {name=l25 lab=z}
C {devices/lab_pin.sym} 20 220 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 280 0 1 {name=l28 lab=a}
T {sharpens the schmitt output, fanout 3} -40 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M8
W=1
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
C {devices/lab_pin.sym} 380 250 0 0 {name=l29 lab=z}
C {devices/lab_pin.sym} 420 220 0 1 {name=l30 lab=a}
C {devices/lab_pin.sym} 420 250 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 280 0 1 {name=l32 lab=vss}
T {sharpens the schmitt output, fanout 3} 360 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=M9
W=7.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 250 0 0 {name=l33 lab=a}
C {devices/lab_pin.sym} 820 220 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 820 250 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 280 0 1 {name=l36 lab=b}
T {predriver, fanout 3} 760 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M10
W=3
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
C {devices/lab_pin.sym} 1180 250 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l38 lab=b}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l40 lab=vss}
T {predriver, fanout 3} 1160 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=M11
W=20
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l41 lab=b}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l44 lab=out}
T {driver, 30 ps edge into 60 ff} 1560 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=M12
W=8
L=0.15
nf=2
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
C {devices/lab_pin.sym} 1980 250 0 0 {name=l45 lab=b}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l46 lab=out}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l48 lab=vss}
T {driver, 30 ps edge into 60 ff} 1960 295 0 0 0.2 0.2 {}
