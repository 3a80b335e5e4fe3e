* behavioural quadrature oscillator
* the phase is a ramp at fnom from tzero plus an integrated deviation, so the integrator node
* stays near zero and keeps its precision over thousands of cycles; the deviation integrates
* only while en is high, so theta0 holds until the logic enables the core; the outputs swing
* only while win is high and rest at their common mode otherwise, while the phase runs on
.subckt bosc ip in qp qn phase c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 en win vss
+ fnom=3.2g fcenter=3.2g kv=0.38meg kc=16meg tzero=0 theta0=0 vdd=1.8 amp=0.4

* codes from the driver levels
bfine fcode vss v = (32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / {vdd}
bcoarse ccode vss v = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vdd}

* higher codes add capacitance and lower the frequency; the deviation integrates from t=0 only, since
* at the operating point the current would charge the integrator through its 1 Tohm to about 1e11 V
* wherever the enable is already high, and a phase that large leaves the sine a resolution of 0.1 ps
bdeviation vss dev i = 1n * ({fcenter - fnom} - {kv}*(v(fcode) - 32) - {kc}*(v(ccode) - 16))
+ * max(0, min(1, v(en, vss) / {vdd})) * u(time - 1e-15)
cdeviation dev vss 1n
rdeviation dev vss 1t
bphase phase vss v = v(dev) + {theta0}

* outputs, q lagging i by a quarter cycle
bswing swing vss v = {amp} * max(0, min(1, v(win, vss) / {vdd}))
bip ip vss v = {vdd/2} + v(swing) * sin(2*pi*({fnom}*(time - {tzero}) + v(phase)))
bin in vss v = {vdd/2} - v(swing) * sin(2*pi*({fnom}*(time - {tzero}) + v(phase)))
bqp qp vss v = {vdd/2} + v(swing) * sin(2*pi*({fnom}*(time - {tzero}) + v(phase) - 0.25))
bqn qn vss v = {vdd/2} - v(swing) * sin(2*pi*({fnom}*(time - {tzero}) + v(phase) - 0.25))
.ends bosc
