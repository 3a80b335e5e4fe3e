v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=inn}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=q}
C {devices/opin.sym} -200 200 0 0 {name=p5 lab=qb}
C {devices/opin.sym} -200 240 0 0 {name=p6 lab=sp}
C {devices/opin.sym} -200 280 0 0 {name=p7 lab=sn}
C {devices/iopin.sym} -200 320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 360 0 0 {name=p9 lab=vss}
T {enables the latch before the first stage bottoms out} 30 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Kp
W=4.0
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
C {devices/lab_pin.sym} -20 300 0 0 {name=lKpg lab=clk}
C {devices/lab_pin.sym} 20 270 0 1 {name=lKpt lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=lKpb lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=lKps lab=clkb}
T {enables the latch before the first stage bottoms out} 430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Kn
W=2.0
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
C {devices/lab_pin.sym} 380 300 0 0 {name=lKng lab=clk}
C {devices/lab_pin.sym} 420 270 0 1 {name=lKnt lab=clkb}
C {devices/lab_pin.sym} 420 300 0 1 {name=lKnb lab=vss}
C {devices/lab_pin.sym} 420 330 0 1 {name=lKns lab=vss}
T {integrates the phase difference over the latch enable} 830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 300 0 0 {name=lM1g lab=clk}
C {devices/lab_pin.sym} 820 270 0 1 {name=lM1t lab=tail}
C {devices/lab_pin.sym} 820 300 0 1 {name=lM1b lab=vss}
C {devices/lab_pin.sym} 820 330 0 1 {name=lM1s lab=vss}
T {input pair, half the tail} 1230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M2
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
C {devices/lab_pin.sym} 1180 300 0 0 {name=lM2g lab=inp}
C {devices/lab_pin.sym} 1220 270 0 1 {name=lM2t lab=fn}
C {devices/lab_pin.sym} 1220 300 0 1 {name=lM2b lab=vss}
C {devices/lab_pin.sym} 1220 330 0 1 {name=lM2s lab=tail}
T {input pair, half the tail} 1630 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M3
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
C {devices/lab_pin.sym} 1580 300 0 0 {name=lM3g lab=inn}
C {devices/lab_pin.sym} 1620 270 0 1 {name=lM3t lab=fp}
C {devices/lab_pin.sym} 1620 300 0 1 {name=lM3b lab=vss}
C {devices/lab_pin.sym} 1620 330 0 1 {name=lM3s lab=tail}
T {precharge, minimum width} 2030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M4
W=0.42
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
C {devices/lab_pin.sym} 1980 300 0 0 {name=lM4g lab=clk}
C {devices/lab_pin.sym} 2020 270 0 1 {name=lM4t lab=vdd}
C {devices/lab_pin.sym} 2020 300 0 1 {name=lM4b lab=vdd}
C {devices/lab_pin.sym} 2020 330 0 1 {name=lM4s lab=fn}
T {precharge, minimum width} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M5
W=0.42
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
C {devices/lab_pin.sym} -20 600 0 0 {name=lM5g lab=clk}
C {devices/lab_pin.sym} 20 570 0 1 {name=lM5t lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=lM5b lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=lM5s lab=fp}
T {releases the latch, small so the inputs barely steer it} 430 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M6
W=0.42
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
C {devices/lab_pin.sym} 380 600 0 0 {name=lM6g lab=fn}
C {devices/lab_pin.sym} 420 570 0 1 {name=lM6t lab=op}
C {devices/lab_pin.sym} 420 600 0 1 {name=lM6b lab=vss}
C {devices/lab_pin.sym} 420 630 0 1 {name=lM6s lab=vss}
T {releases the latch, small so the inputs barely steer it} 830 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M7
W=0.42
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
C {devices/lab_pin.sym} 780 600 0 0 {name=lM7g lab=fp}
C {devices/lab_pin.sym} 820 570 0 1 {name=lM7t lab=on}
C {devices/lab_pin.sym} 820 600 0 1 {name=lM7b lab=vss}
C {devices/lab_pin.sym} 820 630 0 1 {name=lM7s lab=vss}
T {latch tail, twice a latch p} 1230 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lM8g lab=clkb}
C {devices/lab_pin.sym} 1220 570 0 1 {name=lM8t lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lM8b lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 1 {name=lM8s lab=lt}
T {latch p, sets the regeneration} 1630 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M9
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
C {devices/lab_pin.sym} 1580 600 0 0 {name=lM9g lab=on}
C {devices/lab_pin.sym} 1620 570 0 1 {name=lM9t lab=lt}
C {devices/lab_pin.sym} 1620 600 0 1 {name=lM9b lab=vdd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=lM9s lab=op}
T {latch p, sets the regeneration} 2030 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M10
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
C {devices/lab_pin.sym} 1980 600 0 0 {name=lM10g lab=op}
C {devices/lab_pin.sym} 2020 570 0 1 {name=lM10t lab=lt}
C {devices/lab_pin.sym} 2020 600 0 1 {name=lM10b lab=vdd}
C {devices/lab_pin.sym} 2020 630 0 1 {name=lM10s lab=on}
T {latch n, trip point near mid rail} 30 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M11
W=0.64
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
C {devices/lab_pin.sym} -20 900 0 0 {name=lM11g lab=on}
C {devices/lab_pin.sym} 20 870 0 1 {name=lM11t lab=op}
C {devices/lab_pin.sym} 20 900 0 1 {name=lM11b lab=vss}
C {devices/lab_pin.sym} 20 930 0 1 {name=lM11s lab=vss}
T {latch n, trip point near mid rail} 430 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M12
W=0.64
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
C {devices/lab_pin.sym} 380 900 0 0 {name=lM12g lab=op}
C {devices/lab_pin.sym} 420 870 0 1 {name=lM12t lab=on}
C {devices/lab_pin.sym} 420 900 0 1 {name=lM12b lab=vss}
C {devices/lab_pin.sym} 420 930 0 1 {name=lM12s lab=vss}
T {passes op only once on is a vt below it} 830 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=F1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 900 0 0 {name=lF1g lab=on}
C {devices/lab_pin.sym} 820 870 0 1 {name=lF1t lab=op}
C {devices/lab_pin.sym} 820 900 0 1 {name=lF1b lab=vdd}
C {devices/lab_pin.sym} 820 930 0 1 {name=lF1s lab=sp}
T {holds sp low for the other decision} 1230 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=F2
W=0.42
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
C {devices/lab_pin.sym} 1180 900 0 0 {name=lF2g lab=on}
C {devices/lab_pin.sym} 1220 870 0 1 {name=lF2t lab=sp}
C {devices/lab_pin.sym} 1220 900 0 1 {name=lF2b lab=vss}
C {devices/lab_pin.sym} 1220 930 0 1 {name=lF2s lab=vss}
T {clears sp while the clock is low} 1630 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=F3
W=0.42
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
C {devices/lab_pin.sym} 1580 900 0 0 {name=lF3g lab=clkb}
C {devices/lab_pin.sym} 1620 870 0 1 {name=lF3t lab=sp}
C {devices/lab_pin.sym} 1620 900 0 1 {name=lF3b lab=vss}
C {devices/lab_pin.sym} 1620 930 0 1 {name=lF3s lab=vss}
T {passes on only once op is a vt below it} 2030 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=F4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 900 0 0 {name=lF4g lab=op}
C {devices/lab_pin.sym} 2020 870 0 1 {name=lF4t lab=on}
C {devices/lab_pin.sym} 2020 900 0 1 {name=lF4b lab=vdd}
C {devices/lab_pin.sym} 2020 930 0 1 {name=lF4s lab=sn}
T {holds sn low for the other decision} 30 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=F5
W=0.42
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
C {devices/lab_pin.sym} -20 1200 0 0 {name=lF5g lab=op}
C {devices/lab_pin.sym} 20 1170 0 1 {name=lF5t lab=sn}
C {devices/lab_pin.sym} 20 1200 0 1 {name=lF5b lab=vss}
C {devices/lab_pin.sym} 20 1230 0 1 {name=lF5s lab=vss}
T {clears sn while the clock is low} 430 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=F6
W=0.42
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
C {devices/lab_pin.sym} 380 1200 0 0 {name=lF6g lab=clkb}
C {devices/lab_pin.sym} 420 1170 0 1 {name=lF6t lab=sn}
C {devices/lab_pin.sym} 420 1200 0 1 {name=lF6b lab=vss}
C {devices/lab_pin.sym} 420 1230 0 1 {name=lF6s lab=vss}
T {minimum, keeps sp light} 830 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=Sp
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1200 0 0 {name=lSpg lab=sp}
C {devices/lab_pin.sym} 820 1170 0 1 {name=lSpt lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 1 {name=lSpb lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 1 {name=lSps lab=sb}
T {minimum, keeps sp light} 1230 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=Sn
W=0.42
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
C {devices/lab_pin.sym} 1180 1200 0 0 {name=lSng lab=sp}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=lSnt lab=sb}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=lSnb lab=vss}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=lSns lab=vss}
T {minimum, keeps sn light} 1630 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=Rp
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=lRpg lab=sn}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=lRpt lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=lRpb lab=vdd}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=lRps lab=rb}
T {minimum, keeps sn light} 2030 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=Rn
W=0.42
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
C {devices/lab_pin.sym} 1980 1200 0 0 {name=lRng lab=sn}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=lRnt lab=rb}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=lRnb lab=vss}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=lRns lab=vss}
T {nand latch, drives one flop input} 30 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=L1p0
W=0.64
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
C {devices/lab_pin.sym} -20 1500 0 0 {name=lL1p0g lab=sb}
C {devices/lab_pin.sym} 20 1470 0 1 {name=lL1p0t lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=lL1p0b lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=lL1p0s lab=q}
T {nand latch, drives one flop input} 430 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=L1p1
W=0.64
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
C {devices/lab_pin.sym} 380 1500 0 0 {name=lL1p1g lab=qb}
C {devices/lab_pin.sym} 420 1470 0 1 {name=lL1p1t lab=vdd}
C {devices/lab_pin.sym} 420 1500 0 1 {name=lL1p1b lab=vdd}
C {devices/lab_pin.sym} 420 1530 0 1 {name=lL1p1s lab=q}
T {nand latch, drives one flop input} 830 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=L1n0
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
C {devices/lab_pin.sym} 780 1500 0 0 {name=lL1n0g lab=sb}
C {devices/lab_pin.sym} 820 1470 0 1 {name=lL1n0t lab=q}
C {devices/lab_pin.sym} 820 1500 0 1 {name=lL1n0b lab=vss}
C {devices/lab_pin.sym} 820 1530 0 1 {name=lL1n0s lab=L1s0}
T {nand latch, drives one flop input} 1230 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=L1n1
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
C {devices/lab_pin.sym} 1180 1500 0 0 {name=lL1n1g lab=qb}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=lL1n1t lab=L1s0}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=lL1n1b lab=vss}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=lL1n1s lab=vss}
T {nand latch, drives one flop input} 1630 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=L2p0
W=0.64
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
C {devices/lab_pin.sym} 1580 1500 0 0 {name=lL2p0g lab=rb}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=lL2p0t lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=lL2p0b lab=vdd}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=lL2p0s lab=qb}
T {nand latch, drives one flop input} 2030 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=L2p1
W=0.64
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
C {devices/lab_pin.sym} 1980 1500 0 0 {name=lL2p1g lab=q}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=lL2p1t lab=vdd}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=lL2p1b lab=vdd}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=lL2p1s lab=qb}
T {nand latch, drives one flop input} 30 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=L2n0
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
C {devices/lab_pin.sym} -20 1800 0 0 {name=lL2n0g lab=rb}
C {devices/lab_pin.sym} 20 1770 0 1 {name=lL2n0t lab=qb}
C {devices/lab_pin.sym} 20 1800 0 1 {name=lL2n0b lab=vss}
C {devices/lab_pin.sym} 20 1830 0 1 {name=lL2n0s lab=L2s0}
T {nand latch, drives one flop input} 430 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=L2n1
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
C {devices/lab_pin.sym} 380 1800 0 0 {name=lL2n1g lab=q}
C {devices/lab_pin.sym} 420 1770 0 1 {name=lL2n1t lab=L2s0}
C {devices/lab_pin.sym} 420 1800 0 1 {name=lL2n1b lab=vss}
C {devices/lab_pin.sym} 420 1830 0 1 {name=lL2n1s lab=vss}
