* bamquad quadrature oscillator: two class-c cores coupled through their bodies

.subckt qvco ip in qp qn c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 tail_i tail_q vb vbody vdd vss

* coils, centre taps at vdd
xli ip in vdd coil_pi
xlq qp qn vdd coil_pi

* the i core's bodies follow the q tank and the q core's the inverted i tank, so q lags i;
* the series resistor in each body path makes the body lag its tank, which favours that mode
xci ip in qp qn tail_i vb vbody vdd vss qvco_core
xcq qp qn in ip tail_q vb vbody vdd vss qvco_core

* coarse bank, i tank
xcb4i ip in c4 vss bank_coarse_bit units=16
xcb3i ip in c3 vss bank_coarse_bit units=8
xcb2i ip in c2 vss bank_coarse_bit units=4
xcb1i ip in c1 vss bank_coarse_bit units=2
xcb0i ip in c0 vss bank_coarse_bit units=1

* coarse bank, q tank
xcb4q qp qn c4 vss bank_coarse_bit units=16
xcb3q qp qn c3 vss bank_coarse_bit units=8
xcb2q qp qn c2 vss bank_coarse_bit units=4
xcb1q qp qn c1 vss bank_coarse_bit units=2
xcb0q qp qn c0 vss bank_coarse_bit units=1

* fine bank, i tank
xfb5i ip in f5 vss bank_fine_bit units=32
xfb4i ip in f4 vss bank_fine_bit units=16
xfb3i ip in f3 vss bank_fine_bit units=8
xfb2i ip in f2 vss bank_fine_bit units=4
xfb1i ip in f1 vss bank_fine_bit units=2
xfb0i ip in f0 vss bank_fine_bit units=1

* fine bank, q tank
xfb5q qp qn f5 vss bank_fine_bit units=32
xfb4q qp qn f4 vss bank_fine_bit units=16
xfb3q qp qn f3 vss bank_fine_bit units=8
xfb2q qp qn f2 vss bank_fine_bit units=4
xfb1q qp qn f1 vss bank_fine_bit units=2
xfb0q qp qn f0 vss bank_fine_bit units=1

* wire estimates: tank to banks, cores and buffer taps
cwip ip vss 30f
cwin in vss 30f
cwqp qp vss 30f
cwqn qn vss 30f

.ends qvco
