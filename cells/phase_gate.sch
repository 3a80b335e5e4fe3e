v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=phase}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=ref}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=open}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=vss}
T {rises x about as fast as the stack pulls it down} 30 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Pp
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
C {devices/lab_pin.sym} -20 300 0 0 {name=lPpg lab=phase}
C {devices/lab_pin.sym} 20 270 0 1 {name=lPpt lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=lPpb lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=lPps lab=x}
T {one of three, holds x high while the reference is low} 430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=Pr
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
C {devices/lab_pin.sym} 380 300 0 0 {name=lPrg lab=ref}
C {devices/lab_pin.sym} 420 270 0 1 {name=lPrt lab=vdd}
C {devices/lab_pin.sym} 420 300 0 1 {name=lPrb lab=vdd}
C {devices/lab_pin.sym} 420 330 0 1 {name=lPrs lab=x}
T {one of three, holds x high while the window is shut} 830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=Po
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
C {devices/lab_pin.sym} 780 300 0 0 {name=lPog lab=open}
C {devices/lab_pin.sym} 820 270 0 1 {name=lPot lab=vdd}
C {devices/lab_pin.sym} 820 300 0 1 {name=lPob lab=vdd}
C {devices/lab_pin.sym} 820 330 0 1 {name=lPos lab=x}
T {phase next to x, so the stack below is already low when its edge comes} 1230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Np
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
C {devices/lab_pin.sym} 1180 300 0 0 {name=lNpg lab=phase}
C {devices/lab_pin.sym} 1220 270 0 1 {name=lNpt lab=x}
C {devices/lab_pin.sym} 1220 300 0 1 {name=lNpb lab=vss}
C {devices/lab_pin.sym} 1220 330 0 1 {name=lNps lab=s1}
T {three in series, as wide as the phase nmos} 1630 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Nr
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
C {devices/lab_pin.sym} 1580 300 0 0 {name=lNrg lab=ref}
C {devices/lab_pin.sym} 1620 270 0 1 {name=lNrt lab=s1}
C {devices/lab_pin.sym} 1620 300 0 1 {name=lNrb lab=vss}
C {devices/lab_pin.sym} 1620 330 0 1 {name=lNrs lab=s2}
T {three in series, as wide as the phase nmos} 2030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=No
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
C {devices/lab_pin.sym} 1980 300 0 0 {name=lNog lab=open}
C {devices/lab_pin.sym} 2020 270 0 1 {name=lNot lab=s2}
C {devices/lab_pin.sym} 2020 300 0 1 {name=lNob lab=vss}
C {devices/lab_pin.sym} 2020 330 0 1 {name=lNos lab=vss}
T {drives a sampler input, two edge gates and wire; sharp edges keep the samplers quick at a seam} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Ip
W=8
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
C {devices/lab_pin.sym} -20 600 0 0 {name=lIpg lab=x}
C {devices/lab_pin.sym} 20 570 0 1 {name=lIpt lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=lIpb lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=lIps lab=out}
T {half the pmos width for equal edges} 430 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=In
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
C {devices/lab_pin.sym} 380 600 0 0 {name=lIng lab=x}
C {devices/lab_pin.sym} 420 570 0 1 {name=lInt lab=out}
C {devices/lab_pin.sym} 420 600 0 1 {name=lInb lab=vss}
C {devices/lab_pin.sym} 420 630 0 1 {name=lIns lab=vss}
