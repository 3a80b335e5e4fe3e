v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=d3}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=d2}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=d1}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=d0}
C {devices/opin.sym} -200 240 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -200 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 320 0 0 {name=p8 lab=vss}
T {eight vernier start inverters, so that the resistor and not this inverter sets delta} 30 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Ap
W=13.44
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
C {devices/lab_pin.sym} -20 300 0 0 {name=lApg lab=in}
C {devices/lab_pin.sym} 20 270 0 1 {name=lApt lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=lApb lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=lAps lab=sa}
T {half the pmos width, as in the vernier} 430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=An
W=6.72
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
C {devices/lab_pin.sym} 380 300 0 0 {name=lAng lab=in}
C {devices/lab_pin.sym} 420 270 0 1 {name=lAnt lab=sa}
C {devices/lab_pin.sym} 420 300 0 1 {name=lAnb lab=vss}
C {devices/lab_pin.sym} 420 330 0 1 {name=lAns lab=vss}
T {the kit resistor of a vernier start line, so that delta, this resistance times a unit, follows the step over the passive corners} 830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 300 0 0 {name=R1
L=1.75
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 270 0 1 {name=lR1p lab=sa}
C {devices/lab_pin.sym} 800 330 0 1 {name=lR1m lab=n}
C {devices/lab_pin.sym} 780 300 0 0 {name=lR1b lab=vss}
T {only holds the units off} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=I0p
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
C {devices/lab_pin.sym} -20 600 0 0 {name=lI0pg lab=d0}
C {devices/lab_pin.sym} 20 570 0 1 {name=lI0pt lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=lI0pb lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=lI0ps lab=d0b}
T {takes the units' channel charge on the timed edge} 430 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=I0n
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
C {devices/lab_pin.sym} 380 600 0 0 {name=lI0ng lab=d0}
C {devices/lab_pin.sym} 420 570 0 1 {name=lI0nt lab=d0b}
C {devices/lab_pin.sym} 420 600 0 1 {name=lI0nb lab=vss}
C {devices/lab_pin.sym} 420 630 0 1 {name=lI0ns lab=vss}
T {as for d0} 830 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=I1p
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
C {devices/lab_pin.sym} 780 600 0 0 {name=lI1pg lab=d1}
C {devices/lab_pin.sym} 820 570 0 1 {name=lI1pt lab=vdd}
C {devices/lab_pin.sym} 820 600 0 1 {name=lI1pb lab=vdd}
C {devices/lab_pin.sym} 820 630 0 1 {name=lI1ps lab=d1b}
T {as for d0} 1230 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=I1n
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
C {devices/lab_pin.sym} 1180 600 0 0 {name=lI1ng lab=d1}
C {devices/lab_pin.sym} 1220 570 0 1 {name=lI1nt lab=d1b}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lI1nb lab=vss}
C {devices/lab_pin.sym} 1220 630 0 1 {name=lI1ns lab=vss}
T {as for d0} 1630 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=I2p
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
C {devices/lab_pin.sym} 1580 600 0 0 {name=lI2pg lab=d2}
C {devices/lab_pin.sym} 1620 570 0 1 {name=lI2pt lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=lI2pb lab=vdd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=lI2ps lab=d2b}
T {as for d0} 2030 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=I2n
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
C {devices/lab_pin.sym} 1980 600 0 0 {name=lI2ng lab=d2}
C {devices/lab_pin.sym} 2020 570 0 1 {name=lI2nt lab=d2b}
C {devices/lab_pin.sym} 2020 600 0 1 {name=lI2nb lab=vss}
C {devices/lab_pin.sym} 2020 630 0 1 {name=lI2ns lab=vss}
T {as for d0} 2430 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=I3p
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
C {devices/lab_pin.sym} 2380 600 0 0 {name=lI3pg lab=d3}
C {devices/lab_pin.sym} 2420 570 0 1 {name=lI3pt lab=vdd}
C {devices/lab_pin.sym} 2420 600 0 1 {name=lI3pb lab=vdd}
C {devices/lab_pin.sym} 2420 630 0 1 {name=lI3ps lab=d3b}
T {as for d0} 2830 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=I3n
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
C {devices/lab_pin.sym} 2780 600 0 0 {name=lI3ng lab=d3}
C {devices/lab_pin.sym} 2820 570 0 1 {name=lI3nt lab=d3b}
C {devices/lab_pin.sym} 2820 600 0 1 {name=lI3nb lab=vss}
C {devices/lab_pin.sym} 2820 630 0 1 {name=lI3ns lab=vss}
T {1 nmos unit on the far node, its channel held while d0 is high and n is above the nmos threshold. Gate capacitance moves little over the corners, so delta follows the resistor. 0.52 um puts seven units at about 1.2 vernier steps at tt} 30 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=C0
W=0.52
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
C {devices/lab_pin.sym} -20 900 0 0 {name=lC0g lab=n}
C {devices/lab_pin.sym} 20 870 0 1 {name=lC0t lab=d0b}
C {devices/lab_pin.sym} 20 900 0 1 {name=lC0b lab=vss}
C {devices/lab_pin.sym} 20 930 0 1 {name=lC0s lab=d0b}
T {2 units of d0's size} 430 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=C1
W=0.52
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
C {devices/lab_pin.sym} 380 900 0 0 {name=lC1g lab=n}
C {devices/lab_pin.sym} 420 870 0 1 {name=lC1t lab=d1b}
C {devices/lab_pin.sym} 420 900 0 1 {name=lC1b lab=vss}
C {devices/lab_pin.sym} 420 930 0 1 {name=lC1s lab=d1b}
T {4 units of d0's size} 830 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=C2
W=0.52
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
C {devices/lab_pin.sym} 780 900 0 0 {name=lC2g lab=n}
C {devices/lab_pin.sym} 820 870 0 1 {name=lC2t lab=d2b}
C {devices/lab_pin.sym} 820 900 0 1 {name=lC2b lab=vss}
C {devices/lab_pin.sym} 820 930 0 1 {name=lC2s lab=d2b}
T {8 units of d0's size} 1230 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=C3
W=0.52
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
C {devices/lab_pin.sym} 1180 900 0 0 {name=lC3g lab=n}
C {devices/lab_pin.sym} 1220 870 0 1 {name=lC3t lab=d3b}
C {devices/lab_pin.sym} 1220 900 0 1 {name=lC3b lab=vss}
C {devices/lab_pin.sym} 1220 930 0 1 {name=lC3s lab=d3b}
T {drives the reference gate and wire, about 30 fF} 30 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Bp
W=6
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
C {devices/lab_pin.sym} -20 1200 0 0 {name=lBpg lab=n}
C {devices/lab_pin.sym} 20 1170 0 1 {name=lBpt lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=lBpb lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=lBps lab=out}
T {half the pmos width for equal edges} 430 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=Bn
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
C {devices/lab_pin.sym} 380 1200 0 0 {name=lBng lab=n}
C {devices/lab_pin.sym} 420 1170 0 1 {name=lBnt lab=out}
C {devices/lab_pin.sym} 420 1200 0 1 {name=lBnb lab=vss}
C {devices/lab_pin.sym} 420 1230 0 1 {name=lBns lab=vss}
