v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=ckp}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=ckn}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=en}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=op}
C {devices/opin.sym} -200 200 0 0 {name=p5 lab=on}
C {devices/ipin.sym} -200 240 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -200 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=ca}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=ckp}
T {clock coupling, 35 ff into two clock gates} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 lab=cb}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 lab=ckn}
T {clock coupling, 35 ff into two clock gates} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 0 0 0 {name=R1
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 800 30 0 1 {name=l6 lab=ca}
C {devices/lab_pin.sym} 780 0 0 0 {name=l7 lab=vss}
T {clock gate bias 73 kohm} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=R2
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l8 lab=vcm}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l9 lab=cb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=vss}
T {clock gate bias 73 kohm} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 0 0 0 {name=R3
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l12 lab=vcm}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l13 lab=vss}
T {1.2 v clock common mode, headroom for the tail} 1560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 0 0 0 {name=R4
L=20
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l16 lab=vss}
T {1.2 v clock common mode, headroom for the tail} 1960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=Rm1
L=2.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 220 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 0 280 0 1 {name=l18 lab=mn}
C {devices/lab_pin.sym} -20 250 0 0 {name=l19 lab=vss}
T {3.4 kohm, 0.7 v swing at 0.2 ma} -40 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 250 0 0 {name=Rm2
L=2.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 220 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 400 280 0 1 {name=l21 lab=mp}
C {devices/lab_pin.sym} 380 250 0 0 {name=l22 lab=vss}
T {3.4 kohm, 0.7 v swing at 0.2 ma} 360 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=Mm1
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
C {devices/lab_pin.sym} 780 250 0 0 {name=l23 lab=on}
C {devices/lab_pin.sym} 820 220 0 1 {name=l24 lab=mn}
C {devices/lab_pin.sym} 820 250 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 820 280 0 1 {name=l26 lab=tm}
T {track pair, 2 um keeps the load small} 760 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=Mm2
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
C {devices/lab_pin.sym} 1180 250 0 0 {name=l27 lab=op}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l28 lab=mp}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l30 lab=tm}
T {track pair, 2 um keeps the load small} 1160 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=Mm3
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
C {devices/lab_pin.sym} 1580 250 0 0 {name=l31 lab=mp}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l32 lab=mn}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l34 lab=hm}
T {hold pair, loop gain over 1 at ss} 1560 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=Mm4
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
C {devices/lab_pin.sym} 1980 250 0 0 {name=l35 lab=mn}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l36 lab=mp}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l38 lab=hm}
T {hold pair, loop gain over 1 at ss} 1960 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mm5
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
C {devices/lab_pin.sym} -20 500 0 0 {name=l39 lab=ca}
C {devices/lab_pin.sym} 20 470 0 1 {name=l40 lab=tm}
C {devices/lab_pin.sym} 20 500 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 20 530 0 1 {name=l42 lab=cm}
T {clock pair, switches at 0.2 v} -40 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=Mm6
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
C {devices/lab_pin.sym} 380 500 0 0 {name=l43 lab=cb}
C {devices/lab_pin.sym} 420 470 0 1 {name=l44 lab=hm}
C {devices/lab_pin.sym} 420 500 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 420 530 0 1 {name=l46 lab=cm}
T {clock pair, switches at 0.2 v} 360 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=Mm7
W=8
L=0.5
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
C {devices/lab_pin.sym} 780 500 0 0 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 820 470 0 1 {name=l48 lab=cm}
C {devices/lab_pin.sym} 820 500 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 820 530 0 1 {name=l50 lab=foot}
T {tail 0.2 ma at 25 ua/um} 760 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 500 0 0 {name=Rs1
L=2.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l52 lab=on}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l53 lab=vss}
T {3.4 kohm, 0.7 v swing at 0.2 ma} 1160 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 500 0 0 {name=Rs2
L=2.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1600 530 0 1 {name=l55 lab=op}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l56 lab=vss}
T {3.4 kohm, 0.7 v swing at 0.2 ma} 1560 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=Ms1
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
C {devices/lab_pin.sym} 1980 500 0 0 {name=l57 lab=mp}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l58 lab=on}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l60 lab=ts}
T {track pair, 2 um keeps the load small} 1960 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=Ms2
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
C {devices/lab_pin.sym} -20 750 0 0 {name=l61 lab=mn}
C {devices/lab_pin.sym} 20 720 0 1 {name=l62 lab=op}
C {devices/lab_pin.sym} 20 750 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 780 0 1 {name=l64 lab=ts}
T {track pair, 2 um keeps the load small} -40 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=Ms3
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
C {devices/lab_pin.sym} 380 750 0 0 {name=l65 lab=op}
C {devices/lab_pin.sym} 420 720 0 1 {name=l66 lab=on}
C {devices/lab_pin.sym} 420 750 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 420 780 0 1 {name=l68 lab=hs}
T {hold pair, loop gain over 1 at ss} 360 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=Ms4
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
C {devices/lab_pin.sym} 780 750 0 0 {name=l69 lab=on}
C {devices/lab_pin.sym} 820 720 0 1 {name=l70 lab=op}
C {devices/lab_pin.sym} 820 750 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 780 0 1 {name=l72 lab=hs}
T {hold pair, loop gain over 1 at ss} 760 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=Ms5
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
C {devices/lab_pin.sym} 1180 750 0 0 {name=l73 lab=cb}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l74 lab=ts}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l76 lab=cs}
T {clock pair, switches at 0.2 v} 1160 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=Ms6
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
C {devices/lab_pin.sym} 1580 750 0 0 {name=l77 lab=ca}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l78 lab=hs}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l80 lab=cs}
T {clock pair, switches at 0.2 v} 1560 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=Ms7
W=8
L=0.5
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
C {devices/lab_pin.sym} 1980 750 0 0 {name=l81 lab=vbn}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l82 lab=cs}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l84 lab=foot}
T {tail 0.2 ma at 25 ua/um} 1960 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l85 lab=en}
C {devices/lab_pin.sym} 20 970 0 1 {name=l86 lab=foot}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l88 lab=vss}
T {enable, shared by both tails} -40 1045 0 0 0.2 0.2 {}
