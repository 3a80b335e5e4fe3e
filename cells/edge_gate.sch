v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=phase}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=other}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=win}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=a}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=b}
C {devices/opin.sym} -200 240 0 0 {name=p6 lab=h}
C {devices/iopin.sym} -200 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 320 0 0 {name=p8 lab=vss}
T {one quadrant pulse, phase input nearest the output} 30 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Wp0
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
C {devices/lab_pin.sym} -20 300 0 0 {name=lWp0g lab=phase}
C {devices/lab_pin.sym} 20 270 0 1 {name=lWp0t lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=lWp0b lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=lWp0s lab=pw}
T {one quadrant pulse, phase input nearest the output} 430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=Wp1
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
C {devices/lab_pin.sym} 380 300 0 0 {name=lWp1g lab=other}
C {devices/lab_pin.sym} 420 270 0 1 {name=lWp1t lab=vdd}
C {devices/lab_pin.sym} 420 300 0 1 {name=lWp1b lab=vdd}
C {devices/lab_pin.sym} 420 330 0 1 {name=lWp1s lab=pw}
T {one quadrant pulse, phase input nearest the output} 830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=Wp2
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
C {devices/lab_pin.sym} 780 300 0 0 {name=lWp2g lab=win}
C {devices/lab_pin.sym} 820 270 0 1 {name=lWp2t lab=vdd}
C {devices/lab_pin.sym} 820 300 0 1 {name=lWp2b lab=vdd}
C {devices/lab_pin.sym} 820 330 0 1 {name=lWp2s lab=pw}
T {one quadrant pulse, phase input nearest the output} 1230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Wn0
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
C {devices/lab_pin.sym} 1180 300 0 0 {name=lWn0g lab=phase}
C {devices/lab_pin.sym} 1220 270 0 1 {name=lWn0t lab=pw}
C {devices/lab_pin.sym} 1220 300 0 1 {name=lWn0b lab=vss}
C {devices/lab_pin.sym} 1220 330 0 1 {name=lWn0s lab=Ws0}
T {one quadrant pulse, phase input nearest the output} 1630 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Wn1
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
C {devices/lab_pin.sym} 1580 300 0 0 {name=lWn1g lab=other}
C {devices/lab_pin.sym} 1620 270 0 1 {name=lWn1t lab=Ws0}
C {devices/lab_pin.sym} 1620 300 0 1 {name=lWn1b lab=vss}
C {devices/lab_pin.sym} 1620 330 0 1 {name=lWn1s lab=Ws1}
T {one quadrant pulse, phase input nearest the output} 2030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=Wn2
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
C {devices/lab_pin.sym} 1980 300 0 0 {name=lWn2g lab=win}
C {devices/lab_pin.sym} 2020 270 0 1 {name=lWn2t lab=Ws1}
C {devices/lab_pin.sym} 2020 300 0 1 {name=lWn2b lab=vss}
C {devices/lab_pin.sym} 2020 330 0 1 {name=lWn2s lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=D0p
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
C {devices/lab_pin.sym} -20 600 0 0 {name=lD0pg lab=pw}
C {devices/lab_pin.sym} 20 570 0 1 {name=lD0pt lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=lD0pb lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=lD0ps lab=d0}
T {delay for the sampler decision, short enough to pass the pulse} 430 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=D0n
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
C {devices/lab_pin.sym} 380 600 0 0 {name=lD0ng lab=pw}
C {devices/lab_pin.sym} 420 570 0 1 {name=lD0nt lab=d0}
C {devices/lab_pin.sym} 420 600 0 1 {name=lD0nb lab=vss}
C {devices/lab_pin.sym} 420 630 0 1 {name=lD0ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 830 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=D1p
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
C {devices/lab_pin.sym} 780 600 0 0 {name=lD1pg lab=d0}
C {devices/lab_pin.sym} 820 570 0 1 {name=lD1pt lab=vdd}
C {devices/lab_pin.sym} 820 600 0 1 {name=lD1pb lab=vdd}
C {devices/lab_pin.sym} 820 630 0 1 {name=lD1ps lab=d1}
T {delay for the sampler decision, short enough to pass the pulse} 1230 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=D1n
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
C {devices/lab_pin.sym} 1180 600 0 0 {name=lD1ng lab=d0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=lD1nt lab=d1}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lD1nb lab=vss}
C {devices/lab_pin.sym} 1220 630 0 1 {name=lD1ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 1630 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=D2p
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
C {devices/lab_pin.sym} 1580 600 0 0 {name=lD2pg lab=d1}
C {devices/lab_pin.sym} 1620 570 0 1 {name=lD2pt lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=lD2pb lab=vdd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=lD2ps lab=d2}
T {delay for the sampler decision, short enough to pass the pulse} 2030 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=D2n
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
C {devices/lab_pin.sym} 1980 600 0 0 {name=lD2ng lab=d1}
C {devices/lab_pin.sym} 2020 570 0 1 {name=lD2nt lab=d2}
C {devices/lab_pin.sym} 2020 600 0 1 {name=lD2nb lab=vss}
C {devices/lab_pin.sym} 2020 630 0 1 {name=lD2ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 30 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=D3p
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
C {devices/lab_pin.sym} -20 900 0 0 {name=lD3pg lab=d2}
C {devices/lab_pin.sym} 20 870 0 1 {name=lD3pt lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=lD3pb lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=lD3ps lab=d3}
T {delay for the sampler decision, short enough to pass the pulse} 430 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=D3n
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
C {devices/lab_pin.sym} 380 900 0 0 {name=lD3ng lab=d2}
C {devices/lab_pin.sym} 420 870 0 1 {name=lD3nt lab=d3}
C {devices/lab_pin.sym} 420 900 0 1 {name=lD3nb lab=vss}
C {devices/lab_pin.sym} 420 930 0 1 {name=lD3ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 830 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=D4p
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
C {devices/lab_pin.sym} 780 900 0 0 {name=lD4pg lab=d3}
C {devices/lab_pin.sym} 820 870 0 1 {name=lD4pt lab=vdd}
C {devices/lab_pin.sym} 820 900 0 1 {name=lD4pb lab=vdd}
C {devices/lab_pin.sym} 820 930 0 1 {name=lD4ps lab=d4}
T {delay for the sampler decision, short enough to pass the pulse} 1230 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=D4n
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
C {devices/lab_pin.sym} 1180 900 0 0 {name=lD4ng lab=d3}
C {devices/lab_pin.sym} 1220 870 0 1 {name=lD4nt lab=d4}
C {devices/lab_pin.sym} 1220 900 0 1 {name=lD4nb lab=vss}
C {devices/lab_pin.sym} 1220 930 0 1 {name=lD4ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 1630 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=D5p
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
C {devices/lab_pin.sym} 1580 900 0 0 {name=lD5pg lab=d4}
C {devices/lab_pin.sym} 1620 870 0 1 {name=lD5pt lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 1 {name=lD5pb lab=vdd}
C {devices/lab_pin.sym} 1620 930 0 1 {name=lD5ps lab=d5}
T {delay for the sampler decision, short enough to pass the pulse} 2030 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=D5n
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
C {devices/lab_pin.sym} 1980 900 0 0 {name=lD5ng lab=d4}
C {devices/lab_pin.sym} 2020 870 0 1 {name=lD5nt lab=d5}
C {devices/lab_pin.sym} 2020 900 0 1 {name=lD5nb lab=vss}
C {devices/lab_pin.sym} 2020 930 0 1 {name=lD5ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 30 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=D6p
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
C {devices/lab_pin.sym} -20 1200 0 0 {name=lD6pg lab=d5}
C {devices/lab_pin.sym} 20 1170 0 1 {name=lD6pt lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=lD6pb lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=lD6ps lab=d6}
T {delay for the sampler decision, short enough to pass the pulse} 430 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=D6n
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
C {devices/lab_pin.sym} 380 1200 0 0 {name=lD6ng lab=d5}
C {devices/lab_pin.sym} 420 1170 0 1 {name=lD6nt lab=d6}
C {devices/lab_pin.sym} 420 1200 0 1 {name=lD6nb lab=vss}
C {devices/lab_pin.sym} 420 1230 0 1 {name=lD6ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 830 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=D7p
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
C {devices/lab_pin.sym} 780 1200 0 0 {name=lD7pg lab=d6}
C {devices/lab_pin.sym} 820 1170 0 1 {name=lD7pt lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 1 {name=lD7pb lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 1 {name=lD7ps lab=d7}
T {delay for the sampler decision, short enough to pass the pulse} 1230 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=D7n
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
C {devices/lab_pin.sym} 1180 1200 0 0 {name=lD7ng lab=d6}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=lD7nt lab=d7}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=lD7nb lab=vss}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=lD7ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 1630 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=D8p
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
C {devices/lab_pin.sym} 1580 1200 0 0 {name=lD8pg lab=d7}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=lD8pt lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=lD8pb lab=vdd}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=lD8ps lab=d8}
T {delay for the sampler decision, short enough to pass the pulse} 2030 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=D8n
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
C {devices/lab_pin.sym} 1980 1200 0 0 {name=lD8ng lab=d7}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=lD8nt lab=d8}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=lD8nb lab=vss}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=lD8ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 30 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=D9p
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
C {devices/lab_pin.sym} -20 1500 0 0 {name=lD9pg lab=d8}
C {devices/lab_pin.sym} 20 1470 0 1 {name=lD9pt lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=lD9pb lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=lD9ps lab=d9}
T {delay for the sampler decision, short enough to pass the pulse} 430 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=D9n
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
C {devices/lab_pin.sym} 380 1500 0 0 {name=lD9ng lab=d8}
C {devices/lab_pin.sym} 420 1470 0 1 {name=lD9nt lab=d9}
C {devices/lab_pin.sym} 420 1500 0 1 {name=lD9nb lab=vss}
C {devices/lab_pin.sym} 420 1530 0 1 {name=lD9ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 830 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=D10p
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
C {devices/lab_pin.sym} 780 1500 0 0 {name=lD10pg lab=d9}
C {devices/lab_pin.sym} 820 1470 0 1 {name=lD10pt lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 1 {name=lD10pb lab=vdd}
C {devices/lab_pin.sym} 820 1530 0 1 {name=lD10ps lab=d10}
T {delay for the sampler decision, short enough to pass the pulse} 1230 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=D10n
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
C {devices/lab_pin.sym} 1180 1500 0 0 {name=lD10ng lab=d9}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=lD10nt lab=d10}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=lD10nb lab=vss}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=lD10ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 1630 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=D11p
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
C {devices/lab_pin.sym} 1580 1500 0 0 {name=lD11pg lab=d10}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=lD11pt lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=lD11pb lab=vdd}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=lD11ps lab=d11}
T {delay for the sampler decision, short enough to pass the pulse} 2030 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=D11n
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
C {devices/lab_pin.sym} 1980 1500 0 0 {name=lD11ng lab=d10}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=lD11nt lab=d11}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=lD11nb lab=vss}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=lD11ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 30 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=D12p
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
C {devices/lab_pin.sym} -20 1800 0 0 {name=lD12pg lab=d11}
C {devices/lab_pin.sym} 20 1770 0 1 {name=lD12pt lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 1 {name=lD12pb lab=vdd}
C {devices/lab_pin.sym} 20 1830 0 1 {name=lD12ps lab=d12}
T {delay for the sampler decision, short enough to pass the pulse} 430 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=D12n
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
C {devices/lab_pin.sym} 380 1800 0 0 {name=lD12ng lab=d11}
C {devices/lab_pin.sym} 420 1770 0 1 {name=lD12nt lab=d12}
C {devices/lab_pin.sym} 420 1800 0 1 {name=lD12nb lab=vss}
C {devices/lab_pin.sym} 420 1830 0 1 {name=lD12ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 830 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=D13p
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
C {devices/lab_pin.sym} 780 1800 0 0 {name=lD13pg lab=d12}
C {devices/lab_pin.sym} 820 1770 0 1 {name=lD13pt lab=vdd}
C {devices/lab_pin.sym} 820 1800 0 1 {name=lD13pb lab=vdd}
C {devices/lab_pin.sym} 820 1830 0 1 {name=lD13ps lab=d13}
T {delay for the sampler decision, short enough to pass the pulse} 1230 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=D13n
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
C {devices/lab_pin.sym} 1180 1800 0 0 {name=lD13ng lab=d12}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=lD13nt lab=d13}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=lD13nb lab=vss}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=lD13ns lab=vss}
T {delay for the sampler decision, short enough to pass the pulse} 1630 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=D14p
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
C {devices/lab_pin.sym} 1580 1800 0 0 {name=lD14pg lab=d13}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=lD14pt lab=vdd}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=lD14pb lab=vdd}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=lD14ps lab=pd}
T {delay for the sampler decision, short enough to pass the pulse} 2030 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=D14n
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
C {devices/lab_pin.sym} 1980 1800 0 0 {name=lD14ng lab=d13}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=lD14nt lab=pd}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=lD14nb lab=vss}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=lD14ns lab=vss}
T {passes the pulse of the selected phase only} 30 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=Gp0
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
C {devices/lab_pin.sym} -20 2100 0 0 {name=lGp0g lab=pd}
C {devices/lab_pin.sym} 20 2070 0 1 {name=lGp0t lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 1 {name=lGp0b lab=vdd}
C {devices/lab_pin.sym} 20 2130 0 1 {name=lGp0s lab=g}
T {passes the pulse of the selected phase only} 430 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=Gp1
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
C {devices/lab_pin.sym} 380 2100 0 0 {name=lGp1g lab=a}
C {devices/lab_pin.sym} 420 2070 0 1 {name=lGp1t lab=vdd}
C {devices/lab_pin.sym} 420 2100 0 1 {name=lGp1b lab=vdd}
C {devices/lab_pin.sym} 420 2130 0 1 {name=lGp1s lab=g}
T {passes the pulse of the selected phase only} 830 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=Gp2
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
C {devices/lab_pin.sym} 780 2100 0 0 {name=lGp2g lab=b}
C {devices/lab_pin.sym} 820 2070 0 1 {name=lGp2t lab=vdd}
C {devices/lab_pin.sym} 820 2100 0 1 {name=lGp2b lab=vdd}
C {devices/lab_pin.sym} 820 2130 0 1 {name=lGp2s lab=g}
T {passes the pulse of the selected phase only} 1230 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=Gn0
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
C {devices/lab_pin.sym} 1180 2100 0 0 {name=lGn0g lab=pd}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=lGn0t lab=g}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=lGn0b lab=vss}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=lGn0s lab=Gs0}
T {passes the pulse of the selected phase only} 1630 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=Gn1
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
C {devices/lab_pin.sym} 1580 2100 0 0 {name=lGn1g lab=a}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=lGn1t lab=Gs0}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=lGn1b lab=vss}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=lGn1s lab=Gs1}
T {passes the pulse of the selected phase only} 2030 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=Gn2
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
C {devices/lab_pin.sym} 1980 2100 0 0 {name=lGn2g lab=b}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=lGn2t lab=Gs1}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=lGn2b lab=vss}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=lGn2s lab=vss}
T {drives one latch pull-down} 30 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=Hp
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
C {devices/lab_pin.sym} -20 2400 0 0 {name=lHpg lab=g}
C {devices/lab_pin.sym} 20 2370 0 1 {name=lHpt lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=lHpb lab=vdd}
C {devices/lab_pin.sym} 20 2430 0 1 {name=lHps lab=h}
T {drives one latch pull-down} 430 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=Hn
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
C {devices/lab_pin.sym} 380 2400 0 0 {name=lHng lab=g}
C {devices/lab_pin.sym} 420 2370 0 1 {name=lHnt lab=h}
C {devices/lab_pin.sym} 420 2400 0 1 {name=lHnb lab=vss}
C {devices/lab_pin.sym} 420 2430 0 1 {name=lHns lab=vss}
