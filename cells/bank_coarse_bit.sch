v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=sw}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {devices/param.sym} -400 -520 0 0 {name=s1 value="units=1"}
T {size of the bit in unit cells, passed from the instance} -400 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C1 model=cap_mim_m3_1 W=1.53 L=1.53 MF='units*9' spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 lab=p}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 lab=a}
T {9 1.53x1.53 um units a side: 1.53 um puts every bank on at 3.08 ghz at ff} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=C2 model=cap_mim_m3_1 W=1.53 L=1.53 MF='units*9' spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l3 lab=n}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l4 lab=b}
T {9 1.53x1.53 um units a side} 460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=M1
W=17
L=0.15
nf=2
mult='units'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 20 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 180 50 0 0 {name=l6 lab=sw}
C {devices/lab_pin.sym} 220 80 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 220 50 0 1 {name=l8 lab=vss}
T {two halves, drains swapped, so a and b carry equal junctions; tank q over 8} 260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=M2
W=17
L=0.15
nf=2
mult='units'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 20 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} 580 50 0 0 {name=l10 lab=sw}
C {devices/lab_pin.sym} 620 80 0 1 {name=l11 lab=a}
C {devices/lab_pin.sym} 620 50 0 1 {name=l12 lab=vss}
T {two halves, drains swapped, so a and b carry equal junctions; tank q over 8} 660 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 300 0 0 {name=R1
W=0.35 L=5.4
model=res_xhigh_po
spiceprefix=X
mult='units'}
C {devices/lab_pin.sym} 0 270 0 1 {name=l13 lab=a}
C {devices/lab_pin.sym} 0 330 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 lab=vss}
T {dc path, 40k a unit: clears switch charge in a few ns} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 300 0 0 {name=R2
W=0.35 L=5.4
model=res_xhigh_po
spiceprefix=X
mult='units'}
C {devices/lab_pin.sym} 400 270 0 1 {name=l16 lab=b}
C {devices/lab_pin.sym} 400 330 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l18 lab=vss}
T {dc path} 460 250 0 0 0.2 0.2 {}
