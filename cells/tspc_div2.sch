v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 120 0 0 {name=p3 lab=q}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -200 200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=qi}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=n1}
T {first stage, stacked pfets twice the nfet} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=n1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=x}
T {first stage, stacked pfets twice the nfet} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=qi}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=x}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 30 0 1 {name=l12 lab=vss}
T {first stage, stacked pfets twice the nfet} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4
W=1.5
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
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l16 lab=y}
T {precharge, 1.6 ghz at ss} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5
W=1.5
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
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 lab=y}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l20 lab=n2}
T {evaluate, 1.6 ghz at ss} 1560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6
W=1.5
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
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=ck}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l22 lab=n2}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l24 lab=vss}
T {evaluate, 1.6 ghz at ss} 1960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M7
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
C {devices/lab_pin.sym} -20 250 0 0 {name=l25 lab=y}
C {devices/lab_pin.sym} 20 220 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 280 0 1 {name=l28 lab=qi}
T {output stage, drives the buffer and d} -40 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M8
W=1.5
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
C {devices/lab_pin.sym} 380 250 0 0 {name=l29 lab=ck}
C {devices/lab_pin.sym} 420 220 0 1 {name=l30 lab=qi}
C {devices/lab_pin.sym} 420 250 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 280 0 1 {name=l32 lab=n3}
T {output stage, drives the buffer and d} 360 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M9
W=1.5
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
C {devices/lab_pin.sym} 780 250 0 0 {name=l33 lab=y}
C {devices/lab_pin.sym} 820 220 0 1 {name=l34 lab=n3}
C {devices/lab_pin.sym} 820 250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 280 0 1 {name=l36 lab=n4}
T {output stage, drives the buffer and d} 760 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M10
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
C {devices/lab_pin.sym} 1180 250 0 0 {name=l37 lab=en}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l38 lab=n4}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l40 lab=vss}
T {enable, no float when off} 1160 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=M11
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
C {devices/lab_pin.sym} 1580 250 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l44 lab=qi}
T {holds qi high when off} 1560 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=M12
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
C {devices/lab_pin.sym} 1980 250 0 0 {name=l45 lab=qi}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l48 lab=q}
T {buffer, next stage clock at fanout 3} 1960 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M13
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
C {devices/lab_pin.sym} -20 500 0 0 {name=l49 lab=qi}
C {devices/lab_pin.sym} 20 470 0 1 {name=l50 lab=q}
C {devices/lab_pin.sym} 20 500 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 530 0 1 {name=l52 lab=vss}
T {buffer, next stage clock at fanout 3} -40 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M14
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
C {devices/lab_pin.sym} 380 500 0 0 {name=l53 lab=q}
C {devices/lab_pin.sym} 420 470 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 420 500 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 420 530 0 1 {name=l56 lab=qb}
T {complement, minimum, light load} 360 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M15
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
C {devices/lab_pin.sym} 780 500 0 0 {name=l57 lab=q}
C {devices/lab_pin.sym} 820 470 0 1 {name=l58 lab=qb}
C {devices/lab_pin.sym} 820 500 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 530 0 1 {name=l60 lab=vss}
T {complement, minimum, light load} 760 545 0 0 0.2 0.2 {}
