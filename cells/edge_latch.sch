v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=h0}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=h1}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=h2}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=h3}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=clr}
C {devices/opin.sym} -200 240 0 0 {name=p6 lab=rail}
C {devices/opin.sym} -200 280 0 0 {name=p7 lab=railb}
C {devices/iopin.sym} -200 320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 360 0 0 {name=p9 lab=vss}
T {precharge while the reference is low} 30 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=P1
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
C {devices/lab_pin.sym} -20 300 0 0 {name=lP1g lab=clr}
C {devices/lab_pin.sym} 20 270 0 1 {name=lP1t lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=lP1b lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=lP1s lab=n}
T {pull-down, set by one pulse} 430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=N0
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
C {devices/lab_pin.sym} 380 300 0 0 {name=lN0g lab=h0}
C {devices/lab_pin.sym} 420 270 0 1 {name=lN0t lab=n}
C {devices/lab_pin.sym} 420 300 0 1 {name=lN0b lab=vss}
C {devices/lab_pin.sym} 420 330 0 1 {name=lN0s lab=vss}
T {pull-down, set by one pulse} 830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=N1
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
C {devices/lab_pin.sym} 780 300 0 0 {name=lN1g lab=h1}
C {devices/lab_pin.sym} 820 270 0 1 {name=lN1t lab=n}
C {devices/lab_pin.sym} 820 300 0 1 {name=lN1b lab=vss}
C {devices/lab_pin.sym} 820 330 0 1 {name=lN1s lab=vss}
T {pull-down, set by one pulse} 1230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=N2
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
C {devices/lab_pin.sym} 1180 300 0 0 {name=lN2g lab=h2}
C {devices/lab_pin.sym} 1220 270 0 1 {name=lN2t lab=n}
C {devices/lab_pin.sym} 1220 300 0 1 {name=lN2b lab=vss}
C {devices/lab_pin.sym} 1220 330 0 1 {name=lN2s lab=vss}
T {pull-down, set by one pulse} 1630 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=N3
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
C {devices/lab_pin.sym} 1580 300 0 0 {name=lN3g lab=h3}
C {devices/lab_pin.sym} 1620 270 0 1 {name=lN3t lab=n}
C {devices/lab_pin.sym} 1620 300 0 1 {name=lN3b lab=vss}
C {devices/lab_pin.sym} 1620 330 0 1 {name=lN3s lab=vss}
T {weak keeper, holds the set state} 2030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=K1
W=0.42
L=0.3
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
C {devices/lab_pin.sym} 1980 300 0 0 {name=lK1g lab=rail}
C {devices/lab_pin.sym} 2020 270 0 1 {name=lK1t lab=n}
C {devices/lab_pin.sym} 2020 300 0 1 {name=lK1b lab=vss}
C {devices/lab_pin.sym} 2020 330 0 1 {name=lK1s lab=k}
T {cuts the keeper during precharge (ff cold)} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=K2
W=0.42
L=0.3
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
C {devices/lab_pin.sym} -20 600 0 0 {name=lK2g lab=clr}
C {devices/lab_pin.sym} 20 570 0 1 {name=lK2t lab=k}
C {devices/lab_pin.sym} 20 600 0 1 {name=lK2b lab=vss}
C {devices/lab_pin.sym} 20 630 0 1 {name=lK2s lab=vss}
T {weak keeper, holds the clear state} 430 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=K3
W=0.42
L=0.3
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
C {devices/lab_pin.sym} 380 600 0 0 {name=lK3g lab=rail}
C {devices/lab_pin.sym} 420 570 0 1 {name=lK3t lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=lK3b lab=vdd}
C {devices/lab_pin.sym} 420 630 0 1 {name=lK3s lab=n}
T {drives the first vernier rail} 830 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=Ap
W=3.36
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
C {devices/lab_pin.sym} 780 600 0 0 {name=lApg lab=n}
C {devices/lab_pin.sym} 820 570 0 1 {name=lApt lab=vdd}
C {devices/lab_pin.sym} 820 600 0 1 {name=lApb lab=vdd}
C {devices/lab_pin.sym} 820 630 0 1 {name=lAps lab=rail}
T {drives the first vernier rail} 1230 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=An
W=1.68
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
C {devices/lab_pin.sym} 1180 600 0 0 {name=lAng lab=n}
C {devices/lab_pin.sym} 1220 570 0 1 {name=lAnt lab=rail}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lAnb lab=vss}
C {devices/lab_pin.sym} 1220 630 0 1 {name=lAns lab=vss}
T {complement rail, one inverter later on both lines} 1630 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=Bp
W=1.68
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
C {devices/lab_pin.sym} 1580 600 0 0 {name=lBpg lab=rail}
C {devices/lab_pin.sym} 1620 570 0 1 {name=lBpt lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=lBpb lab=vdd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=lBps lab=railb}
T {complement rail, one inverter later on both lines} 2030 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=Bn
W=0.84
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
C {devices/lab_pin.sym} 1980 600 0 0 {name=lBng lab=rail}
C {devices/lab_pin.sym} 2020 570 0 1 {name=lBnt lab=railb}
C {devices/lab_pin.sym} 2020 600 0 1 {name=lBnb lab=vss}
C {devices/lab_pin.sym} 2020 630 0 1 {name=lBns lab=vss}
