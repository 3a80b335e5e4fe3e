v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=bp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=bn}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vtail}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=vb}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=vbody}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
W=360
L=0.5
nf=36
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vtail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=w1}
T {thick oxide: drain peaks near vdd plus swing; 360 um at 3.5 uA/um for start-up gm} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -200 0 0 {name=C1 model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -230 0 1 {name=l5 lab=tn}
C {devices/lab_pin.sym} -200 -170 0 1 {name=l6 lab=g1}
T {cb 4.6 pF: gate keeps 0.87 to 0.9 of the swing for amplitude at ss with every bank on} -140 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -200 200 0 0 {name=R1
L=1.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 170 0 1 {name=l7 lab=g1}
C {devices/lab_pin.sym} -200 230 0 1 {name=l8 lab=vb}
C {devices/lab_pin.sym} -220 200 0 0 {name=l9 lab=vss}
T {rb 13k, corner far below f0} -140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l10 lab=bp}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l11 lab=x1}
T {body coupling 1.9 pF: body keeps 0.33 to 0.47 of the other tank behind the lag resistor} 360 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 0 0 0 {name=R3
W=4 L=0.5
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l12 lab=x1}
C {devices/lab_pin.sym} 300 30 0 1 {name=l13 lab=w1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=vss}
T {294 ohm: body lags its tank by 56 deg at ff to 63 at ss, past the loss peak at ss; q-lags-i is the only survivor} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 200 0 0 {name=R5
L=3.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 170 0 1 {name=l15 lab=w1}
C {devices/lab_pin.sym} 300 230 0 1 {name=l16 lab=vbody}
C {devices/lab_pin.sym} 280 200 0 0 {name=l17 lab=vss}
T {body bias 25k} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C7 model=cap_mim_m3_1 W=8.1 L=8.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 230 0 1 {name=l18 lab=w1}
C {devices/lab_pin.sym} 600 170 0 1 {name=l19 lab=vdd}
T {p-well to deep n-well junction estimate until extraction: kit pw2dn, 412 um2 and 89 um, 1.08 V reverse at tt, 136 fF} 660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M2
W=360
L=0.5
nf=36
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l20 lab=tn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l21 lab=g2}
C {devices/lab_pin.sym} 920 30 0 1 {name=l22 lab=vtail}
C {devices/lab_pin.sym} 920 0 0 1 {name=l23 lab=w2}
T {thick oxide: drain peaks near vdd plus swing; 360 um at 3.5 uA/um for start-up gm} 960 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=C2 model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l24 lab=tp}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l25 lab=g2}
T {cb 4.6 pF: gate keeps 0.87 to 0.9 of the swing for amplitude at ss with every bank on} 760 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 200 0 0 {name=R2
L=1.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 170 0 1 {name=l26 lab=g2}
C {devices/lab_pin.sym} 700 230 0 1 {name=l27 lab=vb}
C {devices/lab_pin.sym} 680 200 0 0 {name=l28 lab=vss}
T {rb 13k, corner far below f0} 760 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l29 lab=bn}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l30 lab=x2}
T {body coupling 1.9 pF: body keeps 0.33 to 0.47 of the other tank behind the lag resistor} 1260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 0 0 0 {name=R4
W=4 L=0.5
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l31 lab=x2}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l32 lab=w2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 lab=vss}
T {294 ohm: body lags its tank by 56 deg at ff to 63 at ss, past the loss peak at ss; q-lags-i is the only survivor} 1260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 200 0 0 {name=R6
L=3.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l34 lab=w2}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l35 lab=vbody}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l36 lab=vss}
T {body bias 25k} 1260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C8 model=cap_mim_m3_1 W=8.1 L=8.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l37 lab=w2}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l38 lab=vdd}
T {p-well to deep n-well junction estimate until extraction: kit pw2dn, 412 um2 and 89 um, 1.08 V reverse at tt, 136 fF} 1560 150 0 0 0.2 0.2 {}
T {a mim stands for the junction because the kit's pw2dn carries a fixed series resistance of about 1 nohm, which stops the transient} 500 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -450 0 0 {name=C5 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -480 0 1 {name=l39 lab=tp}
C {devices/lab_pin.sym} 400 -420 0 1 {name=l40 lab=tn}
T {tank trim 88 fF: the lighter body network had raised the low edge at ff to about 3.15 GHz} 460 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -450 0 0 {name=C6 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -480 0 1 {name=l41 lab=vtail}
C {devices/lab_pin.sym} 700 -420 0 1 {name=l42 lab=vss}
T {tail 2.9 pF holds the source at 2 f0} 760 -500 0 0 0.2 0.2 {}
