v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=start_in}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=startb_in}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=stop_in}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=stopb_in}
C {devices/opin.sym} -200 200 0 0 {name=p5 lab=start_out}
C {devices/opin.sym} -200 240 0 0 {name=p6 lab=startb_out}
C {devices/opin.sym} -200 280 0 0 {name=p7 lab=stop_out}
C {devices/opin.sym} -200 320 0 0 {name=p8 lab=stopb_out}
C {devices/iopin.sym} -200 360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 400 0 0 {name=p10 lab=vss}
T {same inverter on every rail} 30 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Sp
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
C {devices/lab_pin.sym} -20 300 0 0 {name=lSpg lab=start_in}
C {devices/lab_pin.sym} 20 270 0 1 {name=lSpt lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=lSpb lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=lSps lab=sa}
T {same inverter on every rail} 430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Sn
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
C {devices/lab_pin.sym} 380 300 0 0 {name=lSng lab=start_in}
C {devices/lab_pin.sym} 420 270 0 1 {name=lSnt lab=sa}
C {devices/lab_pin.sym} 420 300 0 1 {name=lSnb lab=vss}
C {devices/lab_pin.sym} 420 330 0 1 {name=lSns lab=vss}
T {2.5 kohm into the next gate sets the step} 830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 300 0 0 {name=R1
L=1.75
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 270 0 1 {name=lR1p lab=sa}
C {devices/lab_pin.sym} 800 330 0 1 {name=lR1m lab=start_out}
C {devices/lab_pin.sym} 780 300 0 0 {name=lR1b lab=vss}
T {same inverter on every rail} 1230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Bp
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
C {devices/lab_pin.sym} 1180 300 0 0 {name=lBpg lab=startb_in}
C {devices/lab_pin.sym} 1220 270 0 1 {name=lBpt lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=lBpb lab=vdd}
C {devices/lab_pin.sym} 1220 330 0 1 {name=lBps lab=sba}
T {same inverter on every rail} 1630 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Bn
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
C {devices/lab_pin.sym} 1580 300 0 0 {name=lBng lab=startb_in}
C {devices/lab_pin.sym} 1620 270 0 1 {name=lBnt lab=sba}
C {devices/lab_pin.sym} 1620 300 0 1 {name=lBnb lab=vss}
C {devices/lab_pin.sym} 1620 330 0 1 {name=lBns lab=vss}
T {2.5 kohm into the next gate sets the step} 2030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 300 0 0 {name=R2
L=1.75
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 270 0 1 {name=lR2p lab=sba}
C {devices/lab_pin.sym} 2000 330 0 1 {name=lR2m lab=startb_out}
C {devices/lab_pin.sym} 1980 300 0 0 {name=lR2b lab=vss}
T {same inverter on every rail} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Tp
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
C {devices/lab_pin.sym} -20 600 0 0 {name=lTpg lab=stop_in}
C {devices/lab_pin.sym} 20 570 0 1 {name=lTpt lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=lTpb lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=lTps lab=stop_out}
T {same inverter on every rail} 430 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Tn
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
C {devices/lab_pin.sym} 380 600 0 0 {name=lTng lab=stop_in}
C {devices/lab_pin.sym} 420 570 0 1 {name=lTnt lab=stop_out}
C {devices/lab_pin.sym} 420 600 0 1 {name=lTnb lab=vss}
C {devices/lab_pin.sym} 420 630 0 1 {name=lTns lab=vss}
T {same inverter on every rail} 830 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=Up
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
C {devices/lab_pin.sym} 780 600 0 0 {name=lUpg lab=stopb_in}
C {devices/lab_pin.sym} 820 570 0 1 {name=lUpt lab=vdd}
C {devices/lab_pin.sym} 820 600 0 1 {name=lUpb lab=vdd}
C {devices/lab_pin.sym} 820 630 0 1 {name=lUps lab=stopb_out}
T {same inverter on every rail} 1230 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Un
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
C {devices/lab_pin.sym} 1180 600 0 0 {name=lUng lab=stopb_in}
C {devices/lab_pin.sym} 1220 570 0 1 {name=lUnt lab=stopb_out}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lUnb lab=vss}
C {devices/lab_pin.sym} 1220 630 0 1 {name=lUns lab=vss}
