v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=in}
C {devices/opin.sym} -200 120 0 0 {name=p3 lab=o}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=ob}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mp1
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ip}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=mp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=tp}
T {pair, switches on the crossing, rejects the cml common mode} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mp2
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
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=ap}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=tp}
T {pair, switches on the crossing, rejects the cml common mode} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=Mp3
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=mp}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l12 lab=mp}
T {low vt mirror, leaves 0.3 v across the pair at ss cold 1.71 v} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mp4
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=mp}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l16 lab=ap}
T {low vt mirror, leaves 0.3 v across the pair at ss cold 1.71 v} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 0 0 0 {name=Rp1
L=5.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l17 lab=tp}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l18 lab=fp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=vss}
T {tail 0.2 ma from the cml common mode} 1560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mp5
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 lab=en}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=fp}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
T {enable, 10 mv drop} 1960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=Mp6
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
C {devices/lab_pin.sym} -20 250 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 280 0 1 {name=l27 lab=ap}
T {holds the amplifier output when off} -40 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 250 0 0 {name=Cp1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 220 0 1 {name=l28 lab=kp}
C {devices/lab_pin.sym} 400 280 0 1 {name=l29 lab=ap}
T {coupling 20 ff, centres the swing on the trip point} 360 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 250 0 0 {name=Rp2
L=4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 220 0 1 {name=l30 lab=kp}
C {devices/lab_pin.sym} 800 280 0 1 {name=l31 lab=bp}
C {devices/lab_pin.sym} 780 250 0 0 {name=l32 lab=vss}
T {30 kohm self bias at the trip point} 760 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=Mp7
W=5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l33 lab=kp}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l36 lab=bp}
T {low vt, keeps its class a current at ss cold} 1160 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 250 0 0 {name=Mp8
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l37 lab=kp}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l38 lab=bp}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l40 lab=up}
T {low vt, keeps its class a current at ss cold} 1560 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=Mp9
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l42 lab=up}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l44 lab=vss}
T {enable, cuts the class a current} 1960 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mp10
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
C {devices/lab_pin.sym} -20 500 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 20 470 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l48 lab=bp}
T {holds the stage high when off} -40 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=Cp2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 1 {name=l49 lab=gp}
C {devices/lab_pin.sym} 400 530 0 1 {name=l50 lab=bp}
T {coupling 34 ff, centres the swing on the trip point} 360 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 500 0 0 {name=Rp3
L=4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 470 0 1 {name=l51 lab=gp}
C {devices/lab_pin.sym} 800 530 0 1 {name=l52 lab=cp}
C {devices/lab_pin.sym} 780 500 0 0 {name=l53 lab=vss}
T {30 kohm self bias at the trip point} 760 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=Mp11
W=10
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
C {devices/lab_pin.sym} 1180 500 0 0 {name=l54 lab=gp}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l57 lab=cp}
T {full swing, fanout 2.6} 1160 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=Mp12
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
C {devices/lab_pin.sym} 1580 500 0 0 {name=l58 lab=gp}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l59 lab=cp}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l61 lab=vss}
T {full swing, fanout 2.6} 1560 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=Mp14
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
C {devices/lab_pin.sym} 1980 500 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l65 lab=gp}
T {off, pulls the input up so the outputs rest low} 1960 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=Mp15
W=26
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
C {devices/lab_pin.sym} -20 750 0 0 {name=l66 lab=cp}
C {devices/lab_pin.sym} 20 720 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l69 lab=dp}
T {predriver, fanout 2.8} -40 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=Mp16
W=10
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
C {devices/lab_pin.sym} 380 750 0 0 {name=l70 lab=cp}
C {devices/lab_pin.sym} 420 720 0 1 {name=l71 lab=dp}
C {devices/lab_pin.sym} 420 750 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 420 780 0 1 {name=l73 lab=vss}
T {predriver, fanout 2.8} 360 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 750 0 0 {name=Mp17
W=74
L=0.15
nf=4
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
C {devices/lab_pin.sym} 780 750 0 0 {name=l74 lab=dp}
C {devices/lab_pin.sym} 820 720 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 820 750 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 820 780 0 1 {name=l77 lab=o}
T {driver, 50 ps edge into 240 ff at ss} 760 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=Mp18
W=28.5
L=0.15
nf=2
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
C {devices/lab_pin.sym} 1180 750 0 0 {name=l78 lab=dp}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l79 lab=o}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l81 lab=vss}
T {driver, ratio sets the duty at 50 %} 1160 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=Mn1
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
C {devices/lab_pin.sym} 1580 750 0 0 {name=l82 lab=in}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l83 lab=mn}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l85 lab=tn}
T {pair, switches on the crossing, rejects the cml common mode} 1560 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=Mn2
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
C {devices/lab_pin.sym} 1980 750 0 0 {name=l86 lab=ip}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l87 lab=an}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l89 lab=tn}
T {pair, switches on the crossing, rejects the cml common mode} 1960 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=Mn3
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l90 lab=mn}
C {devices/lab_pin.sym} 20 970 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l93 lab=mn}
T {low vt mirror, leaves 0.3 v across the pair at ss cold 1.71 v} -40 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=Mn4
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l94 lab=mn}
C {devices/lab_pin.sym} 420 970 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l97 lab=an}
T {low vt mirror, leaves 0.3 v across the pair at ss cold 1.71 v} 360 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1000 0 0 {name=Rn1
L=5.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 970 0 1 {name=l98 lab=tn}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l99 lab=fn}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l100 lab=vss}
T {tail 0.2 ma from the cml common mode} 760 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=Mn5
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l101 lab=en}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l102 lab=fn}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l104 lab=vss}
T {enable, 10 mv drop} 1160 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=Mn6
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
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l105 lab=en}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l108 lab=an}
T {holds the amplifier output when off} 1560 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1000 0 0 {name=Cn1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 970 0 1 {name=l109 lab=kn}
C {devices/lab_pin.sym} 2000 1030 0 1 {name=l110 lab=an}
T {coupling 20 ff, centres the swing on the trip point} 1960 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1250 0 0 {name=Rn2
L=4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1220 0 1 {name=l111 lab=kn}
C {devices/lab_pin.sym} 0 1280 0 1 {name=l112 lab=bn}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l113 lab=vss}
T {30 kohm self bias at the trip point} -40 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1250 0 0 {name=Mn7
W=5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l114 lab=kn}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 420 1280 0 1 {name=l117 lab=bn}
T {low vt, keeps its class a current at ss cold} 360 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1250 0 0 {name=Mn8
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l118 lab=kn}
C {devices/lab_pin.sym} 820 1220 0 1 {name=l119 lab=bn}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l121 lab=un}
T {low vt, keeps its class a current at ss cold} 760 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=Mn9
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l122 lab=en}
C {devices/lab_pin.sym} 1220 1220 0 1 {name=l123 lab=un}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l125 lab=vss}
T {enable, cuts the class a current} 1160 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1250 0 0 {name=Mn10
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
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l126 lab=en}
C {devices/lab_pin.sym} 1620 1220 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1620 1280 0 1 {name=l129 lab=bn}
T {holds the stage high when off} 1560 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1250 0 0 {name=Cn2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1220 0 1 {name=l130 lab=gn}
C {devices/lab_pin.sym} 2000 1280 0 1 {name=l131 lab=bn}
T {coupling 34 ff, centres the swing on the trip point} 1960 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1500 0 0 {name=Rn3
L=4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l132 lab=gn}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l133 lab=cn}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l134 lab=vss}
T {30 kohm self bias at the trip point} -40 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=Mn11
W=10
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
C {devices/lab_pin.sym} 380 1500 0 0 {name=l135 lab=gn}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l138 lab=cn}
T {full swing, fanout 2.6} 360 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=Mn12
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
C {devices/lab_pin.sym} 780 1500 0 0 {name=l139 lab=gn}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l140 lab=cn}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l142 lab=vss}
T {full swing, fanout 2.6} 760 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=Mn14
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
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l143 lab=en}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l146 lab=gn}
T {off, pulls the input up so the outputs rest low} 1160 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=Mn15
W=26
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
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l147 lab=cn}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l150 lab=dn}
T {predriver, fanout 2.8} 1560 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=Mn16
W=10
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
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l151 lab=cn}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l152 lab=dn}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l154 lab=vss}
T {predriver, fanout 2.8} 1960 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=Mn17
W=74
L=0.15
nf=4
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
C {devices/lab_pin.sym} -20 1750 0 0 {name=l155 lab=dn}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l158 lab=ob}
T {driver, 50 ps edge into 240 ff at ss} -40 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1750 0 0 {name=Mn18
W=28.5
L=0.15
nf=2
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
C {devices/lab_pin.sym} 380 1750 0 0 {name=l159 lab=dn}
C {devices/lab_pin.sym} 420 1720 0 1 {name=l160 lab=ob}
C {devices/lab_pin.sym} 420 1750 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 420 1780 0 1 {name=l162 lab=vss}
T {driver, ratio sets the duty at 50 %} 360 1795 0 0 0.2 0.2 {}
