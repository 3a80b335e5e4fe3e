* converters from the oscillator: the analog top with its own lane loads, kicked from rest
* bamquad.converters fills in the corner's header and cells, the project's root, the supply, the
* coarse code and the stop time; the tdc is its input stages alone, so the run moves at the pace
* of the oscillator, the buffers, the converters and the divider
.include ${header}
.include ${netlist}
.include ${root}/spice/qvco.spice
.include ${root}/spice/lanes.spice
.include ${root}/spice/divider.spice
.include ${root}/spice/bamquad.spice

* the tdc's phase inputs as the top level loads them: both quadrant samplers and the four stop
* gates, with the sampler clock and the window low as between reference edges; the dither delay,
* the reference gate, the start gate, both latches, the vernier and its arbiters are left out
.subckt tdc ref i ib q qb q3 q2 q1 q0 v23 v22 v21 v20 v19 v18 v17 v16 v15 v14 v13 v12 v11 v10 v9 v8
+ v7 v6 v5 v4 v3 v2 v1 v0 dither3 dither2 dither1 dither0 en vdd vss
vsclk sclk vss 0
vwin win vss 0
xsi sclk i ib s3 s1 hi li vdd vss quad_sampler
xsq sclk q qb s2 s0 hq lq vdd vss quad_sampler
xgi i qb win li lq h0 vdd vss edge_gate
xgq q i win hi lq h1 vdd vss edge_gate
xgib ib q win hi hq h2 vdd vss edge_gate
xgqb qb ib win li hq h3 vdd vss edge_gate
.ends tdc

vdd vdd 0 ${vdd}
vhigh high 0 ${vdd}

* coarse ${coarse}, fine 32, tail 8 (the logic's reset value), every enable on, through the top's
* own kit buffers; the reference and the dither code stay low
xchip 0 ref ${c4} ${c3} ${c2} ${c1} ${c0} high 0 0 0 0 0 high 0 0 0 high high high high high
+ 0 0 0 0 div_out
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cki ckib ckq ckqb vdd 0 bamquad

* the divider's output into a flop input of the logic
xflop_div div_out 0 0 vdd vdd nc_div sky130_fd_sc_hd__buf_2

* current kicks start the tanks in quadrature, q a quarter period after i, where a chip has noise
iki xchip.in xchip.ip pwl(0 0 1n 0 1.02n 10m 1.06n 10m 1.08n 0)
ikq xchip.qn xchip.qp pwl(0 0 1.078n 0 1.098n 10m 1.138n 10m 1.158n 0)

.options method=trap klu
.control
set xtrtol=7
save v(cki) v(ckib) v(ckq) v(ckqb) v(xchip.xpath.pi) v(xchip.xpath.pib) v(xchip.xpath.pq)
+ v(xchip.xpath.pqb) v(xchip.ip) v(xchip.in) v(xchip.qp) v(xchip.qn) v(xchip.xlanes.lane_ip)
+ v(xchip.xlanes.lane_in) v(div_out) i(vdd)
tran 6.25p ${stop} 0 6.25p
wrdata converters.dat v(cki) v(ckib) v(ckq) v(ckqb) v(xchip.xpath.pi) v(xchip.xpath.pib)
+ v(xchip.xpath.pq) v(xchip.xpath.pqb) v(xchip.ip)-v(xchip.in) v(xchip.qp)-v(xchip.qn)
+ v(xchip.xlanes.lane_ip) v(xchip.xlanes.lane_in) v(div_out) i(vdd)
.endc
.end
