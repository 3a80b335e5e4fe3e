v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 120 0 0 {name=p3 lab=win}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=sclk}
C {devices/opin.sym} -200 200 0 0 {name=p5 lab=sdel}
C {devices/opin.sym} -200 240 0 0 {name=p6 lab=tail}
C {devices/iopin.sym} -200 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 320 0 0 {name=p8 lab=vss}
T {gates the reference, fanout 3} 30 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Ep0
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 300 0 0 {name=lEp0g lab=ref}
C {devices/lab_pin.sym} 20 270 0 1 {name=lEp0t lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=lEp0b lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=lEp0s lab=r1b}
T {gates the reference, fanout 3} 430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=Ep1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 300 0 0 {name=lEp1g lab=en}
C {devices/lab_pin.sym} 420 270 0 1 {name=lEp1t lab=vdd}
C {devices/lab_pin.sym} 420 300 0 1 {name=lEp1b lab=vdd}
C {devices/lab_pin.sym} 420 330 0 1 {name=lEp1s lab=r1b}
T {gates the reference, fanout 3} 830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=En0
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
C {devices/lab_pin.sym} 780 300 0 0 {name=lEn0g lab=ref}
C {devices/lab_pin.sym} 820 270 0 1 {name=lEn0t lab=r1b}
C {devices/lab_pin.sym} 820 300 0 1 {name=lEn0b lab=vss}
C {devices/lab_pin.sym} 820 330 0 1 {name=lEn0s lab=Es0}
T {gates the reference, fanout 3} 1230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=En1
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
C {devices/lab_pin.sym} 1180 300 0 0 {name=lEn1g lab=en}
C {devices/lab_pin.sym} 1220 270 0 1 {name=lEn1t lab=Es0}
C {devices/lab_pin.sym} 1220 300 0 1 {name=lEn1b lab=vss}
C {devices/lab_pin.sym} 1220 330 0 1 {name=lEn1s lab=vss}
T {drives the window and both chains} 1630 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=Ep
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
C {devices/lab_pin.sym} 1580 300 0 0 {name=lEpg lab=r1b}
C {devices/lab_pin.sym} 1620 270 0 1 {name=lEpt lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 1 {name=lEpb lab=vdd}
C {devices/lab_pin.sym} 1620 330 0 1 {name=lEps lab=r1}
T {drives the window and both chains} 2030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=En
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
C {devices/lab_pin.sym} 1980 300 0 0 {name=lEng lab=r1b}
C {devices/lab_pin.sym} 2020 270 0 1 {name=lEnt lab=r1}
C {devices/lab_pin.sym} 2020 300 0 1 {name=lEnb lab=vss}
C {devices/lab_pin.sym} 2020 330 0 1 {name=lEns lab=vss}
T {sampler clock, tapered to both samplers and the latches} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=C0p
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
C {devices/lab_pin.sym} -20 600 0 0 {name=lC0pg lab=r1}
C {devices/lab_pin.sym} 20 570 0 1 {name=lC0pt lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=lC0pb lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=lC0ps lab=c0}
T {sampler clock, tapered to both samplers and the latches} 430 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=C0n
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
C {devices/lab_pin.sym} 380 600 0 0 {name=lC0ng lab=r1}
C {devices/lab_pin.sym} 420 570 0 1 {name=lC0nt lab=c0}
C {devices/lab_pin.sym} 420 600 0 1 {name=lC0nb lab=vss}
C {devices/lab_pin.sym} 420 630 0 1 {name=lC0ns lab=vss}
T {sampler clock, tapered to both samplers and the latches} 830 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=C1p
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
C {devices/lab_pin.sym} 780 600 0 0 {name=lC1pg lab=c0}
C {devices/lab_pin.sym} 820 570 0 1 {name=lC1pt lab=vdd}
C {devices/lab_pin.sym} 820 600 0 1 {name=lC1pb lab=vdd}
C {devices/lab_pin.sym} 820 630 0 1 {name=lC1ps lab=c1}
T {sampler clock, tapered to both samplers and the latches} 1230 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=C1n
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
C {devices/lab_pin.sym} 1180 600 0 0 {name=lC1ng lab=c0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=lC1nt lab=c1}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lC1nb lab=vss}
C {devices/lab_pin.sym} 1220 630 0 1 {name=lC1ns lab=vss}
T {sampler clock, tapered to both samplers and the latches} 1630 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=C2p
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
C {devices/lab_pin.sym} 1580 600 0 0 {name=lC2pg lab=c1}
C {devices/lab_pin.sym} 1620 570 0 1 {name=lC2pt lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=lC2pb lab=vdd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=lC2ps lab=c2}
T {sampler clock, tapered to both samplers and the latches} 2030 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=C2n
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
C {devices/lab_pin.sym} 1980 600 0 0 {name=lC2ng lab=c1}
C {devices/lab_pin.sym} 2020 570 0 1 {name=lC2nt lab=c2}
C {devices/lab_pin.sym} 2020 600 0 1 {name=lC2nb lab=vss}
C {devices/lab_pin.sym} 2020 630 0 1 {name=lC2ns lab=vss}
T {sampler clock, tapered to both samplers and the latches} 30 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=C3p
W=8.0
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
C {devices/lab_pin.sym} -20 900 0 0 {name=lC3pg lab=c2}
C {devices/lab_pin.sym} 20 870 0 1 {name=lC3pt lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=lC3pb lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=lC3ps lab=sclk}
T {sampler clock, tapered to both samplers and the latches} 430 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=C3n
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 900 0 0 {name=lC3ng lab=c2}
C {devices/lab_pin.sym} 420 870 0 1 {name=lC3nt lab=sclk}
C {devices/lab_pin.sym} 420 900 0 1 {name=lC3nb lab=vss}
C {devices/lab_pin.sym} 420 930 0 1 {name=lC3ns lab=vss}
T {window length, recovers within the reference low time} 830 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=L0p
W=0.84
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
C {devices/lab_pin.sym} 780 900 0 0 {name=lL0pg lab=r1}
C {devices/lab_pin.sym} 820 870 0 1 {name=lL0pt lab=vdd}
C {devices/lab_pin.sym} 820 900 0 1 {name=lL0pb lab=vdd}
C {devices/lab_pin.sym} 820 930 0 1 {name=lL0ps lab=l0}
T {window length, recovers within the reference low time} 1230 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=L0n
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
C {devices/lab_pin.sym} 1180 900 0 0 {name=lL0ng lab=r1}
C {devices/lab_pin.sym} 1220 870 0 1 {name=lL0nt lab=l0}
C {devices/lab_pin.sym} 1220 900 0 1 {name=lL0nb lab=vss}
C {devices/lab_pin.sym} 1220 930 0 1 {name=lL0ns lab=vss}
T {window length, recovers within the reference low time} 1630 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=L1p
W=0.84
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
C {devices/lab_pin.sym} 1580 900 0 0 {name=lL1pg lab=l0}
C {devices/lab_pin.sym} 1620 870 0 1 {name=lL1pt lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 1 {name=lL1pb lab=vdd}
C {devices/lab_pin.sym} 1620 930 0 1 {name=lL1ps lab=l1}
T {window length, recovers within the reference low time} 2030 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=L1n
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
C {devices/lab_pin.sym} 1980 900 0 0 {name=lL1ng lab=l0}
C {devices/lab_pin.sym} 2020 870 0 1 {name=lL1nt lab=l1}
C {devices/lab_pin.sym} 2020 900 0 1 {name=lL1nb lab=vss}
C {devices/lab_pin.sym} 2020 930 0 1 {name=lL1ns lab=vss}
T {window length, recovers within the reference low time} 30 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=L2p
W=0.84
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
C {devices/lab_pin.sym} -20 1200 0 0 {name=lL2pg lab=l1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=lL2pt lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=lL2pb lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=lL2ps lab=l2}
T {window length, recovers within the reference low time} 430 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=L2n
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
C {devices/lab_pin.sym} 380 1200 0 0 {name=lL2ng lab=l1}
C {devices/lab_pin.sym} 420 1170 0 1 {name=lL2nt lab=l2}
C {devices/lab_pin.sym} 420 1200 0 1 {name=lL2nb lab=vss}
C {devices/lab_pin.sym} 420 1230 0 1 {name=lL2ns lab=vss}
T {window length, recovers within the reference low time} 830 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=L3p
W=0.84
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
C {devices/lab_pin.sym} 780 1200 0 0 {name=lL3pg lab=l2}
C {devices/lab_pin.sym} 820 1170 0 1 {name=lL3pt lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 1 {name=lL3pb lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 1 {name=lL3ps lab=l3}
T {window length, recovers within the reference low time} 1230 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=L3n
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
C {devices/lab_pin.sym} 1180 1200 0 0 {name=lL3ng lab=l2}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=lL3nt lab=l3}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=lL3nb lab=vss}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=lL3ns lab=vss}
T {window length, recovers within the reference low time} 1630 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=L4p
W=0.84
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
C {devices/lab_pin.sym} 1580 1200 0 0 {name=lL4pg lab=l3}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=lL4pt lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=lL4pb lab=vdd}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=lL4ps lab=late}
T {window length, recovers within the reference low time} 2030 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=L4n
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
C {devices/lab_pin.sym} 1980 1200 0 0 {name=lL4ng lab=l3}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=lL4nt lab=late}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=lL4nb lab=vss}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=lL4ns lab=vss}
T {window opens before the sampler clock} 30 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Wp0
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
C {devices/lab_pin.sym} -20 1500 0 0 {name=lWp0g lab=r1}
C {devices/lab_pin.sym} 20 1470 0 1 {name=lWp0t lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=lWp0b lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=lWp0s lab=winb}
T {window opens before the sampler clock} 430 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=Wp1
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
C {devices/lab_pin.sym} 380 1500 0 0 {name=lWp1g lab=late}
C {devices/lab_pin.sym} 420 1470 0 1 {name=lWp1t lab=vdd}
C {devices/lab_pin.sym} 420 1500 0 1 {name=lWp1b lab=vdd}
C {devices/lab_pin.sym} 420 1530 0 1 {name=lWp1s lab=winb}
T {window opens before the sampler clock} 830 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=Wn0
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
C {devices/lab_pin.sym} 780 1500 0 0 {name=lWn0g lab=r1}
C {devices/lab_pin.sym} 820 1470 0 1 {name=lWn0t lab=winb}
C {devices/lab_pin.sym} 820 1500 0 1 {name=lWn0b lab=vss}
C {devices/lab_pin.sym} 820 1530 0 1 {name=lWn0s lab=Ws0}
T {window opens before the sampler clock} 1230 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Wn1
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
C {devices/lab_pin.sym} 1180 1500 0 0 {name=lWn1g lab=late}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=lWn1t lab=Ws0}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=lWn1b lab=vss}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=lWn1s lab=vss}
T {drives four phase gates} 1630 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=Wp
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=lWpg lab=winb}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=lWpt lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=lWpb lab=vdd}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=lWps lab=win}
T {drives four phase gates} 2030 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=Wn
W=1.0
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
C {devices/lab_pin.sym} 1980 1500 0 0 {name=lWng lab=winb}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=lWnt lab=win}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=lWnb lab=vss}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=lWns lab=vss}
T {start offset, keeps the vernier codes off zero} 30 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=X0p
W=2.52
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
C {devices/lab_pin.sym} -20 1800 0 0 {name=lX0pg lab=sclk}
C {devices/lab_pin.sym} 20 1770 0 1 {name=lX0pt lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 1 {name=lX0pb lab=vdd}
C {devices/lab_pin.sym} 20 1830 0 1 {name=lX0ps lab=x0}
T {start offset, keeps the vernier codes off zero} 430 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=X0n
W=1.26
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
C {devices/lab_pin.sym} 380 1800 0 0 {name=lX0ng lab=sclk}
C {devices/lab_pin.sym} 420 1770 0 1 {name=lX0nt lab=x0}
C {devices/lab_pin.sym} 420 1800 0 1 {name=lX0nb lab=vss}
C {devices/lab_pin.sym} 420 1830 0 1 {name=lX0ns lab=vss}
T {start offset, keeps the vernier codes off zero} 830 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=X1p
W=2.52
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
C {devices/lab_pin.sym} 780 1800 0 0 {name=lX1pg lab=x0}
C {devices/lab_pin.sym} 820 1770 0 1 {name=lX1pt lab=vdd}
C {devices/lab_pin.sym} 820 1800 0 1 {name=lX1pb lab=vdd}
C {devices/lab_pin.sym} 820 1830 0 1 {name=lX1ps lab=x1}
T {start offset, keeps the vernier codes off zero} 1230 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=X1n
W=1.26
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
C {devices/lab_pin.sym} 1180 1800 0 0 {name=lX1ng lab=x0}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=lX1nt lab=x1}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=lX1nb lab=vss}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=lX1ns lab=vss}
T {start offset, keeps the vernier codes off zero} 1630 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=X2p
W=2.52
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
C {devices/lab_pin.sym} 1580 1800 0 0 {name=lX2pg lab=x1}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=lX2pt lab=vdd}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=lX2pb lab=vdd}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=lX2ps lab=x2}
T {start offset, keeps the vernier codes off zero} 2030 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=X2n
W=1.26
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
C {devices/lab_pin.sym} 1980 1800 0 0 {name=lX2ng lab=x1}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=lX2nt lab=x2}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=lX2nb lab=vss}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=lX2ns lab=vss}
T {start offset, keeps the vernier codes off zero} 30 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=X3p
W=2.52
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
C {devices/lab_pin.sym} -20 2100 0 0 {name=lX3pg lab=x2}
C {devices/lab_pin.sym} 20 2070 0 1 {name=lX3pt lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 1 {name=lX3pb lab=vdd}
C {devices/lab_pin.sym} 20 2130 0 1 {name=lX3ps lab=sdel}
T {start offset, keeps the vernier codes off zero} 430 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=X3n
W=1.26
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
C {devices/lab_pin.sym} 380 2100 0 0 {name=lX3ng lab=x2}
C {devices/lab_pin.sym} 420 2070 0 1 {name=lX3nt lab=sdel}
C {devices/lab_pin.sym} 420 2100 0 1 {name=lX3nb lab=vss}
C {devices/lab_pin.sym} 420 2130 0 1 {name=lX3ns lab=vss}
T {ends the start pulse like a quadrant pulse} 830 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=T0p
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
C {devices/lab_pin.sym} 780 2100 0 0 {name=lT0pg lab=sdel}
C {devices/lab_pin.sym} 820 2070 0 1 {name=lT0pt lab=vdd}
C {devices/lab_pin.sym} 820 2100 0 1 {name=lT0pb lab=vdd}
C {devices/lab_pin.sym} 820 2130 0 1 {name=lT0ps lab=t0}
T {ends the start pulse like a quadrant pulse} 1230 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=T0n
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
C {devices/lab_pin.sym} 1180 2100 0 0 {name=lT0ng lab=sdel}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=lT0nt lab=t0}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=lT0nb lab=vss}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=lT0ns lab=vss}
T {ends the start pulse like a quadrant pulse} 1630 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2100 0 0 {name=T1p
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
C {devices/lab_pin.sym} 1580 2100 0 0 {name=lT1pg lab=t0}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=lT1pt lab=vdd}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=lT1pb lab=vdd}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=lT1ps lab=t1}
T {ends the start pulse like a quadrant pulse} 2030 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=T1n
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
C {devices/lab_pin.sym} 1980 2100 0 0 {name=lT1ng lab=t0}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=lT1nt lab=t1}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=lT1nb lab=vss}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=lT1ns lab=vss}
T {ends the start pulse like a quadrant pulse} 30 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=T2p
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
C {devices/lab_pin.sym} -20 2400 0 0 {name=lT2pg lab=t1}
C {devices/lab_pin.sym} 20 2370 0 1 {name=lT2pt lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=lT2pb lab=vdd}
C {devices/lab_pin.sym} 20 2430 0 1 {name=lT2ps lab=tail}
T {ends the start pulse like a quadrant pulse} 430 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=T2n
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
C {devices/lab_pin.sym} 380 2400 0 0 {name=lT2ng lab=t1}
C {devices/lab_pin.sym} 420 2370 0 1 {name=lT2nt lab=tail}
C {devices/lab_pin.sym} 420 2400 0 1 {name=lT2nb lab=vss}
C {devices/lab_pin.sym} 420 2430 0 1 {name=lT2ns lab=vss}
