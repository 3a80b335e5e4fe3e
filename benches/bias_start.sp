bias start-up from a supply ramp: beta multiplier and tail dac with their top-level loads
* four copies side by side, each reading the core tail current 40 us after en_bias: a 1 ns and a
* 10 us supply ramp with both enables rising with the supply, and a 100 us ramp followed 10 us
* later by both enables (a preset's order) or by en_bias and, 1 us on, en_core (the sequencer's)
.include $ROOT/spice/qvco.spice

.param vdd=1.8

vsup_fast sup_fast 0 pwl(0 0 1n {vdd})
vosc_fast osc_fast 0 pwl(0 0 1n {vdd})
xfast sup_fast osc_fast sup_fast sup_fast start_load

vsup_ramp sup_ramp 0 pwl(0 0 10u {vdd})
vosc_ramp osc_ramp 0 pwl(0 0 10u {vdd})
xramp sup_ramp osc_ramp sup_ramp sup_ramp start_load

* enables after the ramp: from the logic through 200 ohm with 1 ns edges
vsup_late sup_late 0 pwl(0 0 100u {vdd})
vosc_late osc_late 0 pwl(0 0 100u {vdd})
ven_late en_late_src 0 pwl(0 0 110u 0 110.001u {vdd})
ren_late en_late_src en_late 200
xlate sup_late osc_late en_late en_late start_load

vsup_staged sup_staged 0 pwl(0 0 100u {vdd})
vosc_staged osc_staged 0 pwl(0 0 100u {vdd})
ven_bias en_bias_src 0 pwl(0 0 110u 0 110.001u {vdd})
ren_bias en_bias_src en_bias 200
ven_core en_core_src 0 pwl(0 0 111u 0 111.001u {vdd})
ren_core en_core_src en_core 200
xstaged sup_staged osc_staged en_bias en_core start_load

* bias, tail dac at the logic's reset code 8, both cores with their tanks, and the tails of the
* four tank buffers and two cml dividers on vbn, whose enables stay low at power-up; vosc feeds
* the coils alone, so its current is the two cores' tail current. The tanks are shunted by 20 ohm
* so that they hold still and the run moves at the pace of the bias.
.subckt start_load vdd vosc en_bias en_core
xden_bias en_bias 0 0 vdd vdd ben_bias sky130_fd_sc_hd__buf_2
xden_core en_core 0 0 vdd vdd ben_core sky130_fd_sc_hd__buf_2
xdt3 vdd 0 0 vdd vdd dt3 sky130_fd_sc_hd__buf_2
xdt2 0 0 0 vdd vdd dt2 sky130_fd_sc_hd__buf_2
xdt1 0 0 0 vdd vdd dt1 sky130_fd_sc_hd__buf_2
xdt0 0 0 0 vdd vdd dt0 sky130_fd_sc_hd__buf_2
xbias ben_bias vbn vb vbody vdd 0 bias_beta
xtail dt3 dt2 dt1 dt0 vbn ben_core tail_i tail_q vdd 0 tail_dac
xqvco ip in qp qn 0 0 0 0 0 0 0 0 0 0 0 tail_i tail_q vb vbody vosc 0 qvco
rhold_i ip in 20
rhold_q qp qn 20
xbli ip in lip lin vbn 0 vdd 0 cmlbuf
xbii ip in bip bin vbn 0 vdd 0 cmlbuf
xblq qp qn lqp lqn vbn 0 vdd 0 cmlbuf
xbiq qp qn bqp bqn vbn 0 vdd 0 cmlbuf
xdiv bip bin 0 dp dn vbn vdd 0 div2_cml
xdummy bqp bqn 0 up un vbn vdd 0 div2_cml
.ends start_load

.options method=trap

.control
tran 10n 150u 0 100n

* tail current, mA a core
let fast = -500*i(vosc_fast)
let ramp = -500*i(vosc_ramp)
let late = -500*i(vosc_late)
let staged = -500*i(vosc_staged)
meas tran tail_fast_ma find fast at=40u
meas tran tail_ramp_ma find ramp at=40u
meas tran tail_late_ma find late at=150u
meas tran tail_staged_ma find staged at=150u
let tail_least_ma = min(min(tail_fast_ma, tail_ramp_ma), min(tail_late_ma, tail_staged_ma))
print tail_least_ma

* bias start: en_bias to vbn at 90 % of its final value
meas tran vbn_late_v find v(xlate.vbn) at=150u
meas tran vbn_staged_v find v(xstaged.vbn) at=150u
let late_share = v(xlate.vbn)/vbn_late_v
let staged_share = v(xstaged.vbn)/vbn_staged_v
meas tran late_at when late_share=0.9 rise=1 from=110u
meas tran staged_at when staged_share=0.9 rise=1 from=110u
let bias_start_us = max(late_at, staged_at)*1e6 - 110
print bias_start_us

* multiplier nodes at the end
meas tran na_late_v find v(xlate.xbias.na) at=150u
meas tran pg_late_v find v(xlate.xbias.pg) at=150u
meas tran st_late_v find v(xlate.xbias.st) at=150u
meas tran na_ramp_v find v(xramp.xbias.na) at=40u
meas tran pg_ramp_v find v(xramp.xbias.pg) at=40u
meas tran st_ramp_v find v(xramp.xbias.st) at=40u
.endc
.end
