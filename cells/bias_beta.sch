v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=vb}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=vbody}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {enable inverter} 60 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 -380 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l8 lab=vss}
T {enable inverter} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=M3
W=8
L=1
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l11 lab=pg}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l12 lab=vdd}
T {mirror diode, 25 uA} 360 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M4
W=8
L=1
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
C {devices/lab_pin.sym} 620 -530 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l15 lab=na}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l16 lab=vdd}
T {mirror, 25 uA} 660 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -250 0 0 {name=M5
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l17 lab=na}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l18 lab=na}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l20 lab=vss}
T {same device and density as the core pair, so gm tracks} 660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -250 0 0 {name=M6
W=20
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l21 lab=pg}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l22 lab=na}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l23 lab=sr}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l24 lab=vss}
T {4x M5: gm of M5 is 1/R3} 360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 0 0 0 {name=R3
W=1.41 L=1.55
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l25 lab=sr}
C {devices/lab_pin.sym} 300 30 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l27 lab=vss}
T {sets 25 uA a branch; its negative tc lifts the hot current} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=M7
W=0.42
L=4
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
C {devices/lab_pin.sym} 920 -530 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l29 lab=enb}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l30 lab=st}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l31 lab=vdd}
T {weak pull-up, enabled only} 960 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M8
W=1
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
C {devices/lab_pin.sym} 920 -280 0 1 {name=l32 lab=st}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l33 lab=na}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l35 lab=vss}
T {releases start-up once na is up} 960 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=M9
W=0.42
L=1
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
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l36 lab=pg}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l37 lab=st}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l39 lab=vss}
T {start-up: pulls pg low, so M4 lifts na to its working level} 1260 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=M10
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
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l42 lab=pg}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l43 lab=vdd}
T {off: mirror gate high} 1260 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=M11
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
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l44 lab=na}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l45 lab=enb}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l47 lab=vss}
T {off: na low} 1560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M12
W=8
L=1
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l49 lab=pg}
C {devices/lab_pin.sym} 20 330 0 1 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 20 300 0 1 {name=l51 lab=vdd}
T {50 uA to the vbn diode} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=M13
W=2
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
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 lab=vbn}
C {devices/lab_pin.sym} -20 550 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 20 580 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 20 550 0 1 {name=l55 lab=vss}
T {25 uA/um at L 0.5: mirrors take W times 25 uA} 60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=M14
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
C {devices/lab_pin.sym} 320 520 0 1 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 280 550 0 0 {name=l57 lab=enb}
C {devices/lab_pin.sym} 320 580 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 320 550 0 1 {name=l59 lab=vss}
T {off: vbn low} 360 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M15
W=8
L=1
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
C {devices/lab_pin.sym} 620 270 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l61 lab=pg}
C {devices/lab_pin.sym} 620 330 0 1 {name=l62 lab=vb}
C {devices/lab_pin.sym} 620 300 0 1 {name=l63 lab=vdd}
T {25 uA} 660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=M16
W=40
L=0.15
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
C {devices/lab_pin.sym} 620 520 0 1 {name=l64 lab=vb}
C {devices/lab_pin.sym} 580 550 0 0 {name=l65 lab=vb}
C {devices/lab_pin.sym} 620 580 0 1 {name=l66 lab=vbody}
C {devices/lab_pin.sym} 620 550 0 1 {name=l67 lab=vss}
T {thin drop, under the core pair's: body sits about 0.15 V over the tail} 660 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 800 0 0 {name=R4
L=3.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 770 0 1 {name=l68 lab=vbody}
C {devices/lab_pin.sym} 600 830 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 580 800 0 0 {name=l70 lab=vss}
T {I R tracks the tail dac's saturation voltage} 660 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=M17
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
C {devices/lab_pin.sym} 920 520 0 1 {name=l71 lab=vb}
C {devices/lab_pin.sym} 880 550 0 0 {name=l72 lab=enb}
C {devices/lab_pin.sym} 920 580 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 920 550 0 1 {name=l74 lab=vss}
T {off: vb low} 960 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M18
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
C {devices/lab_pin.sym} 920 770 0 1 {name=l75 lab=vbody}
C {devices/lab_pin.sym} 880 800 0 0 {name=l76 lab=enb}
C {devices/lab_pin.sym} 920 830 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l78 lab=vss}
T {off: vbody low} 960 750 0 0 0.2 0.2 {}
