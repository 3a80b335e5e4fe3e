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
T {1 pmos unit loads of 1.85 um, inverted while d0 is high and n is below vdd less |Vtp|; 1.85 um puts seven units at 1.23, 1.57 and 1.06 vernier steps at tt, ss and ff; a pmos unit's delay grows at ss nearly as fast as the step, an nmos unit's does not} 830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=C0
W=1.85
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
T {2 pmos unit loads of 1.85 um, inverted while d1 is high and n is below vdd less |Vtp|; 1.85 um puts seven units at 1.23, 1.57 and 1.06 vernier steps at tt, ss and ff; a pmos unit's delay grows at ss nearly as fast as the step, an nmos unit's does not} 1230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=C1
W=1.85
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
T {4 pmos unit loads of 1.85 um, inverted while d2 is high and n is below vdd less |Vtp|; 1.85 um puts seven units at 1.23, 1.57 and 1.06 vernier steps at tt, ss and ff; a pmos unit's delay grows at ss nearly as fast as the step, an nmos unit's does not} 1630 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=C2
W=1.85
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
T {8 pmos unit loads of 1.85 um, inverted while d3 is high and n is below vdd less |Vtp|; 1.85 um puts seven units at 1.23, 1.57 and 1.06 vernier steps at tt, ss and ff; a pmos unit's delay grows at ss nearly as fast as the step, an nmos unit's does not} 2030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=C3
W=1.85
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
