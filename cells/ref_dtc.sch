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
T {twice the nmos width for equal edges} 30 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Ap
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
C {devices/lab_pin.sym} -20 300 0 0 {name=lApg lab=in}
C {devices/lab_pin.sym} 20 270 0 1 {name=lApt lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=lApb lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=lAps lab=n}
T {its fall on the rising reference edge is timed; delta is its resistance times one unit} 430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=An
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
C {devices/lab_pin.sym} 380 300 0 0 {name=lAng lab=in}
C {devices/lab_pin.sym} 420 270 0 1 {name=lAnt lab=n}
C {devices/lab_pin.sym} 420 300 0 1 {name=lAnb lab=vss}
C {devices/lab_pin.sym} 420 330 0 1 {name=lAns lab=vss}
T {1 pmos unit loads, inverted while d0 is high and n is low; their share grows at ss; seven units of both make about 1.25 vernier steps} 830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=C0
W=1.2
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
C {devices/lab_pin.sym} 780 300 0 0 {name=lC0g lab=n}
C {devices/lab_pin.sym} 820 270 0 1 {name=lC0t lab=d0}
C {devices/lab_pin.sym} 820 300 0 1 {name=lC0b lab=vdd}
C {devices/lab_pin.sym} 820 330 0 1 {name=lC0s lab=d0}
T {2 pmos unit loads, inverted while d1 is high and n is low; their share grows at ss; seven units of both make about 1.25 vernier steps} 1230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=C1
W=1.2
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1180 300 0 0 {name=lC1g lab=n}
C {devices/lab_pin.sym} 1220 270 0 1 {name=lC1t lab=d1}
C {devices/lab_pin.sym} 1220 300 0 1 {name=lC1b lab=vdd}
C {devices/lab_pin.sym} 1220 330 0 1 {name=lC1s lab=d1}
T {4 pmos unit loads, inverted while d2 is high and n is low; their share grows at ss; seven units of both make about 1.25 vernier steps} 1630 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=C2
W=1.2
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 300 0 0 {name=lC2g lab=n}
C {devices/lab_pin.sym} 1620 270 0 1 {name=lC2t lab=d2}
C {devices/lab_pin.sym} 1620 300 0 1 {name=lC2b lab=vdd}
C {devices/lab_pin.sym} 1620 330 0 1 {name=lC2s lab=d2}
T {8 pmos unit loads, inverted while d3 is high and n is low; their share grows at ss; seven units of both make about 1.25 vernier steps} 2030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=C3
W=1.2
L=0.15
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 300 0 0 {name=lC3g lab=n}
C {devices/lab_pin.sym} 2020 270 0 1 {name=lC3t lab=d3}
C {devices/lab_pin.sym} 2020 300 0 1 {name=lC3b lab=vdd}
C {devices/lab_pin.sym} 2020 330 0 1 {name=lC3s lab=d3}
T {1 nmos unit loads, inverted while d0 is high and n is high; their share shrinks at ss, so the sum tracks the vernier step} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=N0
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
C {devices/lab_pin.sym} -20 600 0 0 {name=lN0g lab=n}
C {devices/lab_pin.sym} 20 570 0 1 {name=lN0t lab=k0}
C {devices/lab_pin.sym} 20 600 0 1 {name=lN0b lab=vss}
C {devices/lab_pin.sym} 20 630 0 1 {name=lN0s lab=k0}
T {2 nmos unit loads, inverted while d1 is high and n is high; their share shrinks at ss, so the sum tracks the vernier step} 430 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=N1
W=0.42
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
C {devices/lab_pin.sym} 380 600 0 0 {name=lN1g lab=n}
C {devices/lab_pin.sym} 420 570 0 1 {name=lN1t lab=k1}
C {devices/lab_pin.sym} 420 600 0 1 {name=lN1b lab=vss}
C {devices/lab_pin.sym} 420 630 0 1 {name=lN1s lab=k1}
T {4 nmos unit loads, inverted while d2 is high and n is high; their share shrinks at ss, so the sum tracks the vernier step} 830 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=N2
W=0.42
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
C {devices/lab_pin.sym} 780 600 0 0 {name=lN2g lab=n}
C {devices/lab_pin.sym} 820 570 0 1 {name=lN2t lab=k2}
C {devices/lab_pin.sym} 820 600 0 1 {name=lN2b lab=vss}
C {devices/lab_pin.sym} 820 630 0 1 {name=lN2s lab=k2}
T {8 nmos unit loads, inverted while d3 is high and n is high; their share shrinks at ss, so the sum tracks the vernier step} 1230 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=N3
W=0.42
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
C {devices/lab_pin.sym} 1180 600 0 0 {name=lN3g lab=n}
C {devices/lab_pin.sym} 1220 570 0 1 {name=lN3t lab=k3}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lN3b lab=vss}
C {devices/lab_pin.sym} 1220 630 0 1 {name=lN3s lab=k3}
T {inverts d0 for the nmos loads; moves only with the code} 1630 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=K0p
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
C {devices/lab_pin.sym} 1580 600 0 0 {name=lK0pg lab=d0}
C {devices/lab_pin.sym} 1620 570 0 1 {name=lK0pt lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=lK0pb lab=vdd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=lK0ps lab=k0}
T {holds k0 low against the channel charge of its nmos units} 2030 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=K0n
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
C {devices/lab_pin.sym} 1980 600 0 0 {name=lK0ng lab=d0}
C {devices/lab_pin.sym} 2020 570 0 1 {name=lK0nt lab=k0}
C {devices/lab_pin.sym} 2020 600 0 1 {name=lK0nb lab=vss}
C {devices/lab_pin.sym} 2020 630 0 1 {name=lK0ns lab=vss}
T {inverts d1 for the nmos loads; moves only with the code} 30 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=K1p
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
C {devices/lab_pin.sym} -20 900 0 0 {name=lK1pg lab=d1}
C {devices/lab_pin.sym} 20 870 0 1 {name=lK1pt lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=lK1pb lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=lK1ps lab=k1}
T {holds k1 low against the channel charge of its nmos units} 430 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=K1n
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
C {devices/lab_pin.sym} 380 900 0 0 {name=lK1ng lab=d1}
C {devices/lab_pin.sym} 420 870 0 1 {name=lK1nt lab=k1}
C {devices/lab_pin.sym} 420 900 0 1 {name=lK1nb lab=vss}
C {devices/lab_pin.sym} 420 930 0 1 {name=lK1ns lab=vss}
T {inverts d2 for the nmos loads; moves only with the code} 830 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=K2p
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
C {devices/lab_pin.sym} 780 900 0 0 {name=lK2pg lab=d2}
C {devices/lab_pin.sym} 820 870 0 1 {name=lK2pt lab=vdd}
C {devices/lab_pin.sym} 820 900 0 1 {name=lK2pb lab=vdd}
C {devices/lab_pin.sym} 820 930 0 1 {name=lK2ps lab=k2}
T {holds k2 low against the channel charge of its nmos units} 1230 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=K2n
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
C {devices/lab_pin.sym} 1180 900 0 0 {name=lK2ng lab=d2}
C {devices/lab_pin.sym} 1220 870 0 1 {name=lK2nt lab=k2}
C {devices/lab_pin.sym} 1220 900 0 1 {name=lK2nb lab=vss}
C {devices/lab_pin.sym} 1220 930 0 1 {name=lK2ns lab=vss}
T {inverts d3 for the nmos loads; moves only with the code} 1630 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=K3p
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
C {devices/lab_pin.sym} 1580 900 0 0 {name=lK3pg lab=d3}
C {devices/lab_pin.sym} 1620 870 0 1 {name=lK3pt lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 1 {name=lK3pb lab=vdd}
C {devices/lab_pin.sym} 1620 930 0 1 {name=lK3ps lab=k3}
T {holds k3 low against the channel charge of its nmos units} 2030 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=K3n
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
C {devices/lab_pin.sym} 1980 900 0 0 {name=lK3ng lab=d3}
C {devices/lab_pin.sym} 2020 870 0 1 {name=lK3nt lab=k3}
C {devices/lab_pin.sym} 2020 900 0 1 {name=lK3nb lab=vss}
C {devices/lab_pin.sym} 2020 930 0 1 {name=lK3ns lab=vss}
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
