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
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 280 0 0 {name=p7 lab=vss}
T {clocked tail, light load on the stop rail} 30 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1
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
C {devices/lab_pin.sym} -20 300 0 0 {name=lM1g lab=clk}
C {devices/lab_pin.sym} 20 270 0 1 {name=lM1t lab=tail}
C {devices/lab_pin.sym} 20 300 0 1 {name=lM1b lab=vss}
C {devices/lab_pin.sym} 20 330 0 1 {name=lM1s lab=vss}
T {input pair, rail to rail inputs} 430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2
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
C {devices/lab_pin.sym} 380 300 0 0 {name=lM2g lab=inp}
C {devices/lab_pin.sym} 420 270 0 1 {name=lM2t lab=dl}
C {devices/lab_pin.sym} 420 300 0 1 {name=lM2b lab=vss}
C {devices/lab_pin.sym} 420 330 0 1 {name=lM2s lab=tail}
T {input pair, rail to rail inputs} 830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M3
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
C {devices/lab_pin.sym} 780 300 0 0 {name=lM3g lab=inn}
C {devices/lab_pin.sym} 820 270 0 1 {name=lM3t lab=dr}
C {devices/lab_pin.sym} 820 300 0 1 {name=lM3b lab=vss}
C {devices/lab_pin.sym} 820 330 0 1 {name=lM3s lab=tail}
T {cross-coupled n, equal to the pair} 1230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M4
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
C {devices/lab_pin.sym} 1180 300 0 0 {name=lM4g lab=rb}
C {devices/lab_pin.sym} 1220 270 0 1 {name=lM4t lab=sb}
C {devices/lab_pin.sym} 1220 300 0 1 {name=lM4b lab=vss}
C {devices/lab_pin.sym} 1220 330 0 1 {name=lM4s lab=dl}
T {cross-coupled n, equal to the pair} 1630 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M5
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
C {devices/lab_pin.sym} 1580 300 0 0 {name=lM5g lab=sb}
C {devices/lab_pin.sym} 1620 270 0 1 {name=lM5t lab=rb}
C {devices/lab_pin.sym} 1620 300 0 1 {name=lM5b lab=vss}
C {devices/lab_pin.sym} 1620 330 0 1 {name=lM5s lab=dr}
T {cross-coupled p, half the n} 2030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M6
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 300 0 0 {name=lM6g lab=rb}
C {devices/lab_pin.sym} 2020 270 0 1 {name=lM6t lab=vdd}
C {devices/lab_pin.sym} 2020 300 0 1 {name=lM6b lab=vdd}
C {devices/lab_pin.sym} 2020 330 0 1 {name=lM6s lab=sb}
T {cross-coupled p, half the n} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 600 0 0 {name=lM7g lab=sb}
C {devices/lab_pin.sym} 20 570 0 1 {name=lM7t lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=lM7b lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=lM7s lab=rb}
T {precharge, minimum width} 430 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M8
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
C {devices/lab_pin.sym} 380 600 0 0 {name=lM8g lab=clk}
C {devices/lab_pin.sym} 420 570 0 1 {name=lM8t lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=lM8b lab=vdd}
C {devices/lab_pin.sym} 420 630 0 1 {name=lM8s lab=sb}
T {precharge, minimum width} 830 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M9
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
C {devices/lab_pin.sym} 780 600 0 0 {name=lM9g lab=clk}
C {devices/lab_pin.sym} 820 570 0 1 {name=lM9t lab=vdd}
C {devices/lab_pin.sym} 820 600 0 1 {name=lM9b lab=vdd}
C {devices/lab_pin.sym} 820 630 0 1 {name=lM9s lab=rb}
T {precharges the pair drains, no memory} 1230 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M10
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
C {devices/lab_pin.sym} 1180 600 0 0 {name=lM10g lab=clk}
C {devices/lab_pin.sym} 1220 570 0 1 {name=lM10t lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lM10b lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 1 {name=lM10s lab=dl}
T {precharges the pair drains, no memory} 1630 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M11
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
C {devices/lab_pin.sym} 1580 600 0 0 {name=lM11g lab=clk}
C {devices/lab_pin.sym} 1620 570 0 1 {name=lM11t lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=lM11b lab=vdd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=lM11s lab=dr}
T {buffers a decision node, so that both see one load whatever the latch holds} 30 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Sp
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
C {devices/lab_pin.sym} -20 1500 0 0 {name=lSpg lab=sb}
C {devices/lab_pin.sym} 20 1470 0 1 {name=lSpt lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=lSpb lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=lSps lab=s}
T {buffers a decision node, so that both see one load whatever the latch holds} 430 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=Sn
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
C {devices/lab_pin.sym} 380 1500 0 0 {name=lSng lab=sb}
C {devices/lab_pin.sym} 420 1470 0 1 {name=lSnt lab=s}
C {devices/lab_pin.sym} 420 1500 0 1 {name=lSnb lab=vss}
C {devices/lab_pin.sym} 420 1530 0 1 {name=lSns lab=vss}
T {buffers a decision node, so that both see one load whatever the latch holds} 830 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=Rp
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
C {devices/lab_pin.sym} 780 1500 0 0 {name=lRpg lab=rb}
C {devices/lab_pin.sym} 820 1470 0 1 {name=lRpt lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 1 {name=lRpb lab=vdd}
C {devices/lab_pin.sym} 820 1530 0 1 {name=lRps lab=r}
T {buffers a decision node, so that both see one load whatever the latch holds} 1230 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Rn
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
C {devices/lab_pin.sym} 1180 1500 0 0 {name=lRng lab=rb}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=lRnt lab=r}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=lRnb lab=vss}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=lRns lab=vss}
T {nor latch holds the result, drives one flop input} 1630 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=L1p0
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
C {devices/lab_pin.sym} 1580 1500 0 0 {name=lL1p0g lab=r}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=lL1p0t lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=lL1p0b lab=vdd}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=lL1p0s lab=l1}
T {nor latch holds the result, drives one flop input} 2030 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=L1p1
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
C {devices/lab_pin.sym} 1980 1500 0 0 {name=lL1p1g lab=qb}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=lL1p1t lab=l1}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=lL1p1b lab=vdd}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=lL1p1s lab=q}
T {nor latch holds the result, drives one flop input} 30 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=L1n0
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
C {devices/lab_pin.sym} -20 1800 0 0 {name=lL1n0g lab=r}
C {devices/lab_pin.sym} 20 1770 0 1 {name=lL1n0t lab=q}
C {devices/lab_pin.sym} 20 1800 0 1 {name=lL1n0b lab=vss}
C {devices/lab_pin.sym} 20 1830 0 1 {name=lL1n0s lab=vss}
T {nor latch holds the result, drives one flop input} 430 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=L1n1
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
C {devices/lab_pin.sym} 380 1800 0 0 {name=lL1n1g lab=qb}
C {devices/lab_pin.sym} 420 1770 0 1 {name=lL1n1t lab=q}
C {devices/lab_pin.sym} 420 1800 0 1 {name=lL1n1b lab=vss}
C {devices/lab_pin.sym} 420 1830 0 1 {name=lL1n1s lab=vss}
T {nor latch holds the result, drives one flop input} 830 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=L2p0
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
C {devices/lab_pin.sym} 780 1800 0 0 {name=lL2p0g lab=s}
C {devices/lab_pin.sym} 820 1770 0 1 {name=lL2p0t lab=vdd}
C {devices/lab_pin.sym} 820 1800 0 1 {name=lL2p0b lab=vdd}
C {devices/lab_pin.sym} 820 1830 0 1 {name=lL2p0s lab=l2}
T {nor latch holds the result, drives one flop input} 1230 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=L2p1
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
C {devices/lab_pin.sym} 1180 1800 0 0 {name=lL2p1g lab=q}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=lL2p1t lab=l2}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=lL2p1b lab=vdd}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=lL2p1s lab=qb}
T {nor latch holds the result, drives one flop input} 1630 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=L2n0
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
C {devices/lab_pin.sym} 1580 1800 0 0 {name=lL2n0g lab=s}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=lL2n0t lab=qb}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=lL2n0b lab=vss}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=lL2n0s lab=vss}
T {nor latch holds the result, drives one flop input} 2030 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=L2n1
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
C {devices/lab_pin.sym} 1980 1800 0 0 {name=lL2n1g lab=q}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=lL2n1t lab=qb}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=lL2n1b lab=vss}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=lL2n1s lab=vss}
T {keeps the pair drains joined, so inputs that swap after the clock cannot stall a started decision} 430 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M12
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
C {devices/lab_pin.sym} 380 1200 0 0 {name=lM12g lab=vdd}
C {devices/lab_pin.sym} 420 1170 0 1 {name=lM12t lab=dl}
C {devices/lab_pin.sym} 420 1200 0 1 {name=lM12b lab=vss}
C {devices/lab_pin.sym} 420 1230 0 1 {name=lM12s lab=dr}
