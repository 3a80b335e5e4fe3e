v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=n}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=ct}
T {2 nH differential, q coil_q at 3.2 ghz (series r), 30 ff a side} -400 -520 0 0 0.2 0.2 {}
C {devices/ind.sym} 0 -200 0 0 {name=L1
m=1
value=1n}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 lab=p}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 lab=x1}
T {half of 2 nH} 60 -250 0 0 0.2 0.2 {}
C {devices/res.sym} 0 -100 0 0 {name=R1
value='20.106/coil_q'
m=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l3 lab=x1}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l4 lab=ct}
T {q coil_q at 3.2 ghz} 60 -150 0 0 0.2 0.2 {}
C {devices/ind.sym} 300 -200 0 0 {name=L2
m=1
value=1n}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l5 lab=n}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l6 lab=x2}
T {half of 2 nH} 360 -250 0 0 0.2 0.2 {}
C {devices/res.sym} 300 -100 0 0 {name=R2
value='20.106/coil_q'
m=1}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l7 lab=x2}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l8 lab=ct}
T {q coil_q at 3.2 ghz} 360 -150 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 50 0 0 {name=C1
m=1
value=30f}
C {devices/lab_pin.sym} 0 20 0 1 {name=l9 lab=p}
C {devices/lab_pin.sym} 0 80 0 1 {name=l10 lab=ct}
T {winding to centre tap} 60 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 50 0 0 {name=C2
m=1
value=30f}
C {devices/lab_pin.sym} 300 20 0 1 {name=l11 lab=n}
C {devices/lab_pin.sym} 300 80 0 1 {name=l12 lab=ct}
T {winding to centre tap} 360 0 0 0 0.2 0.2 {}
