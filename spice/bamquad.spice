* bamquad analog top: oscillator, bias, buffers, lanes, tdc, divider and code drivers

.subckt bamquad ref_in ref c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 t3 t2 t1 t0 en_bias en_core en_lane en_tdc en_div
+ dither3 dither2 dither1 dither0 div_out q3 q2 q1 q0 v23 v22 v21 v20 v19 v18 v17 v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 cki ckib ckq ckqb vdd vss

* bias and tail currents
xbias ben_bias vbn vb vbody vdd vss bias_beta
xtail dt3 dt2 dt1 dt0 vbn ben_core tail_i tail_q vdd vss tail_dac

* code drivers: the logic reaches the banks, the tail dac, the dither delay and the enables only
* through kit buffers
xdc4 c4 vss vss vdd vdd dc4 sky130_fd_sc_hd__buf_2
xdc3 c3 vss vss vdd vdd dc3 sky130_fd_sc_hd__buf_2
xdc2 c2 vss vss vdd vdd dc2 sky130_fd_sc_hd__buf_2
xdc1 c1 vss vss vdd vdd dc1 sky130_fd_sc_hd__buf_2
xdc0 c0 vss vss vdd vdd dc0 sky130_fd_sc_hd__buf_2
xdf5 f5 vss vss vdd vdd df5 sky130_fd_sc_hd__buf_2
xdf4 f4 vss vss vdd vdd df4 sky130_fd_sc_hd__buf_2
xdf3 f3 vss vss vdd vdd df3 sky130_fd_sc_hd__buf_2
xdf2 f2 vss vss vdd vdd df2 sky130_fd_sc_hd__buf_2
xdf1 f1 vss vss vdd vdd df1 sky130_fd_sc_hd__buf_2
xdf0 f0 vss vss vdd vdd df0 sky130_fd_sc_hd__buf_2
xdt3 t3 vss vss vdd vdd dt3 sky130_fd_sc_hd__buf_2
xdt2 t2 vss vss vdd vdd dt2 sky130_fd_sc_hd__buf_2
xdt1 t1 vss vss vdd vdd dt1 sky130_fd_sc_hd__buf_2
xdt0 t0 vss vss vdd vdd dt0 sky130_fd_sc_hd__buf_2
xden_bias en_bias vss vss vdd vdd ben_bias sky130_fd_sc_hd__buf_2
xden_core en_core vss vss vdd vdd ben_core sky130_fd_sc_hd__buf_2
xden_lane en_lane vss vss vdd vdd ben_lane sky130_fd_sc_hd__buf_2
xden_tdc en_tdc vss vss vdd vdd ben_tdc sky130_fd_sc_hd__buf_2
xden_div en_div vss vss vdd vdd ben_div sky130_fd_sc_hd__buf_2
xdd3 dither3 vss vss vdd vdd dd3 sky130_fd_sc_hd__buf_2
xdd2 dither2 vss vss vdd vdd dd2 sky130_fd_sc_hd__buf_2
xdd1 dither1 vss vss vdd vdd dd1 sky130_fd_sc_hd__buf_2
xdd0 dither0 vss vss vdd vdd dd0 sky130_fd_sc_hd__buf_2

* wire estimates: code routes across the oscillator
cwc4 dc4 vss 20f
cwc3 dc3 vss 20f
cwc2 dc2 vss 20f
cwc1 dc1 vss 20f
cwc0 dc0 vss 20f
cwf5 df5 vss 20f
cwf4 df4 vss 20f
cwf3 df3 vss 20f
cwf2 df2 vss 20f
cwf1 df1 vss 20f
cwf0 df0 vss 20f

* wire estimates: dither code to the dither delay beside the tdc
cwd3 dd3 vss 20f
cwd2 dd2 vss 20f
cwd1 dd1 vss 20f
cwd0 dd0 vss 20f

* oscillator
xqvco ip in qp qn dc4 dc3 dc2 dc1 dc0 df5 df4 df3 df2 df1 df0 tail_i tail_q vb vbody vdd vss qvco

* lane outputs, each into four inv_4 inputs and 200 fF of wire
xlanes ip in qp qn ben_lane vbn cki ckib ckq ckqb vdd vss lanes
xlki cki vdd vss lane_load
xlkib ckib vdd vss lane_load
xlkq ckq vdd vss lane_load
xlkqb ckqb vdd vss lane_load

* tdc path and divider; the converters' window enable follows en_tdc until the logic drives a window
xpath ref_in ref ip in qp qn vbn ben_tdc ben_tdc ben_div dd3 dd2 dd1 dd0 bip bin q3 q2 q1 q0 v23 v22 v21 v20 v19 v18 v17 v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 vdd vss tdc_path
xdiv bip bin ben_div div_out vbn vdd vss divider
.ends bamquad

.subckt lane_load clock vdd vss
x1 clock vss vss vdd vdd y1 sky130_fd_sc_hd__inv_4
x2 clock vss vss vdd vdd y2 sky130_fd_sc_hd__inv_4
x3 clock vss vss vdd vdd y3 sky130_fd_sc_hd__inv_4
x4 clock vss vss vdd vdd y4 sky130_fd_sc_hd__inv_4
cwire clock vss 200f
.ends lane_load

* internal buffers, converters, reference buffer and tdc; the q side drives a dummy divider input
* so that both tanks see one load; the converters take their own enable for a window around the
* reference edge, while the buffers stay on since the i buffer also clocks the divider
.subckt tdc_path ref_in ref ip in qp qn vbn en_tdc en_window en_div dither3 dither2 dither1 dither0 bip bin q3 q2 q1 q0 v23 v22 v21 v20 v19 v18 v17 v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 vdd vss
xbufi ip in bip bin vbn en_tdc vdd vss cmlbuf
xbufq qp qn bqp bqn vbn en_tdc vdd vss cmlbuf
xcmosi bip bin pi pib en_window vdd vss cml2cmos
xcmosq bqp bqn pq pqb en_window vdd vss cml2cmos
xdummy bqp bqn en_div dummy_p dummy_n vbn vdd vss div2_cml
xref ref_in ref vdd vss refbuf
xtdc ref pi pib pq pqb q3 q2 q1 q0 v23 v22 v21 v20 v19 v18 v17 v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 dither3 dither2 dither1 dither0 en_tdc vdd vss tdc
.ends tdc_path
