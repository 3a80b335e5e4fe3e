* behavioural TDC: quadrant record and a thermometer vernier quantised at step
* a two-stage track and hold takes the oscillator phase at the reference rising edge and
* holds it until the next one; vernier code i is high while the time from the edge to the
* next quadrant boundary, less offset, reaches (i + 1) steps
.subckt btdc ref phase q3 q2 q1 q0 v23 v22 v21 v20 v19 v18 v17 v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 vss
+ vdd=1.8 step=10p offset=-15p tosc=312.5p track=20p hold=50p

* track and hold
* the gates do not overlap, so the second stage never sees the first one move
btrack vss first i = 1p / {track} * max(0, min(1, (0.4 - v(ref, vss) / {vdd}) / 0.3)) * (v(phase) - v(first))
cfirst first vss 1p
rfirst first vss 1t
bhold vss held i = 1p / {hold} * max(0, min(1, (v(ref, vss) / {vdd} - 0.6) / 0.3)) * (v(first) - v(held))
cheld held vss 1p
rheld held vss 1t

* fractional phase, quadrant and time to the next boundary
bfrac frac vss v = v(held) - floor(v(held))
bquad quad vss v = floor(4 * v(frac))
bboundary boundary vss v = ((v(quad) + 1) / 4 - v(frac)) * {tosc/1e-12}

* the quadrant record, one-hot, q0 for quadrant 0
bq3 q3 vss v = v(frac) >= 0.75 ? {vdd} : 0
bq2 q2 vss v = (v(frac) >= 0.5 && v(frac) < 0.75) ? {vdd} : 0
bq1 q1 vss v = (v(frac) >= 0.25 && v(frac) < 0.5) ? {vdd} : 0
bq0 q0 vss v = v(frac) < 0.25 ? {vdd} : 0

* vernier
bv0 v0 vss v = v(boundary) - {offset/1e-12} >= 1 * {step/1e-12} ? {vdd} : 0
bv1 v1 vss v = v(boundary) - {offset/1e-12} >= 2 * {step/1e-12} ? {vdd} : 0
bv2 v2 vss v = v(boundary) - {offset/1e-12} >= 3 * {step/1e-12} ? {vdd} : 0
bv3 v3 vss v = v(boundary) - {offset/1e-12} >= 4 * {step/1e-12} ? {vdd} : 0
bv4 v4 vss v = v(boundary) - {offset/1e-12} >= 5 * {step/1e-12} ? {vdd} : 0
bv5 v5 vss v = v(boundary) - {offset/1e-12} >= 6 * {step/1e-12} ? {vdd} : 0
bv6 v6 vss v = v(boundary) - {offset/1e-12} >= 7 * {step/1e-12} ? {vdd} : 0
bv7 v7 vss v = v(boundary) - {offset/1e-12} >= 8 * {step/1e-12} ? {vdd} : 0
bv8 v8 vss v = v(boundary) - {offset/1e-12} >= 9 * {step/1e-12} ? {vdd} : 0
bv9 v9 vss v = v(boundary) - {offset/1e-12} >= 10 * {step/1e-12} ? {vdd} : 0
bv10 v10 vss v = v(boundary) - {offset/1e-12} >= 11 * {step/1e-12} ? {vdd} : 0
bv11 v11 vss v = v(boundary) - {offset/1e-12} >= 12 * {step/1e-12} ? {vdd} : 0
bv12 v12 vss v = v(boundary) - {offset/1e-12} >= 13 * {step/1e-12} ? {vdd} : 0
bv13 v13 vss v = v(boundary) - {offset/1e-12} >= 14 * {step/1e-12} ? {vdd} : 0
bv14 v14 vss v = v(boundary) - {offset/1e-12} >= 15 * {step/1e-12} ? {vdd} : 0
bv15 v15 vss v = v(boundary) - {offset/1e-12} >= 16 * {step/1e-12} ? {vdd} : 0
bv16 v16 vss v = v(boundary) - {offset/1e-12} >= 17 * {step/1e-12} ? {vdd} : 0
bv17 v17 vss v = v(boundary) - {offset/1e-12} >= 18 * {step/1e-12} ? {vdd} : 0
bv18 v18 vss v = v(boundary) - {offset/1e-12} >= 19 * {step/1e-12} ? {vdd} : 0
bv19 v19 vss v = v(boundary) - {offset/1e-12} >= 20 * {step/1e-12} ? {vdd} : 0
bv20 v20 vss v = v(boundary) - {offset/1e-12} >= 21 * {step/1e-12} ? {vdd} : 0
bv21 v21 vss v = v(boundary) - {offset/1e-12} >= 22 * {step/1e-12} ? {vdd} : 0
bv22 v22 vss v = v(boundary) - {offset/1e-12} >= 23 * {step/1e-12} ? {vdd} : 0
bv23 v23 vss v = v(boundary) - {offset/1e-12} >= 24 * {step/1e-12} ? {vdd} : 0
.ends btdc
