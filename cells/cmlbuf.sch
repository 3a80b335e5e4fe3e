v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=in}
C {devices/opin.sym} -200 120 0 0 {name=p3 lab=op}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=on}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -200 240 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -200 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=gp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=ip}
T {coupling 14 ff, tank sees 8 ff} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 lab=gn}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 lab=in}
T {coupling 14 ff, tank sees 8 ff} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 0 0 0 {name=R1
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 800 30 0 1 {name=l6 lab=gp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l7 lab=vss}
T {gate bias 73 kohm} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=R2
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l8 lab=vcm}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l9 lab=gn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=vss}
T {gate bias 73 kohm} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 0 0 0 {name=R3
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l12 lab=vcm}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l13 lab=vss}
T {1.25 v gate common mode, 7 ua} 1560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 0 0 0 {name=R4
L=23
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l16 lab=vss}
T {1.25 v gate common mode, 7 ua} 1960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M1
W=10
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
C {devices/lab_pin.sym} -20 250 0 0 {name=l17 lab=gp}
C {devices/lab_pin.sym} 20 220 0 1 {name=l18 lab=on}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 280 0 1 {name=l20 lab=cs}
T {pair at 37 ua/um, small gate for tank load} -40 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M2
W=10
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
C {devices/lab_pin.sym} 380 250 0 0 {name=l21 lab=gn}
C {devices/lab_pin.sym} 420 220 0 1 {name=l22 lab=op}
C {devices/lab_pin.sym} 420 250 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 280 0 1 {name=l24 lab=cs}
T {pair at 37 ua/um, small gate for tank load} 360 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 250 0 0 {name=R5
L=2.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 220 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 800 280 0 1 {name=l26 lab=on}
C {devices/lab_pin.sym} 780 250 0 0 {name=l27 lab=vss}
T {830 ohm, 0.6 v swing at 0.75 ma} 760 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 250 0 0 {name=R6
L=2.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l29 lab=op}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l30 lab=vss}
T {830 ohm, 0.6 v swing at 0.75 ma} 1160 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=M3
W=16
L=0.15
nf=4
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
C {devices/lab_pin.sym} 1580 250 0 0 {name=l31 lab=en}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l32 lab=cs}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l34 lab=tail}
T {enable, 25 mv drop} 1560 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=M4
W=30
L=0.5
nf=6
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
C {devices/lab_pin.sym} 1980 250 0 0 {name=l35 lab=vbn}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l36 lab=tail}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l38 lab=vss}
T {tail 0.75 ma at 25 ua/um} 1960 295 0 0 0.2 0.2 {}
