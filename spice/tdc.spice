.subckt tdc ref i ib q qb q3 q2 q1 q0 v23 v22 v21 v20 v19 v18 v17 v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 dither3 dither2 dither1 dither0 en vdd vss

* dither delay: the samplers, the start and the windows take the reference d delta late, the
* logic's clock does not
xdtc ref dither3 dither2 dither1 dither0 refd vdd vss ref_dtc
cwire_refd refd vss 5f
xref refd en win sclk sdel tail vdd vss ref_gate

* quadrant samplers; their own latch outputs go nowhere, the gates read the decision nodes
xsi sclk i ib si sib hi li vdd vss quad_sampler
xsq sclk q qb sq sqb hq lq vdd vss quad_sampler

* stop: the boundary that ends the sampled quadrant, i after q3, q after q0, ib after q1, qb after q2
xgi i qb win li lq h0 vdd vss edge_gate
xgq q i win hi lq h1 vdd vss edge_gate
xgib ib q win hi hq h2 vdd vss edge_gate
xgqb qb ib win li hq h3 vdd vss edge_gate

* the gate that fired is the quadrant record, one-hot on q3 to q0 (q0 for quadrant 0), held until
* the next sampler clock; h0 ends quadrant 3, h1 quadrant 0, h2 quadrant 1 and h3 quadrant 2
xstop h0 h1 h2 h3 sclk t0 tb0 q3 q0 q1 q2 vdd vss quad_record

* start: the same gate and record, fed from the sampler clock, so both lines leave one cell
xgs sdel tail vdd vdd vdd hs vdd vss edge_gate
xstart hs vss vss vss sclk s0 sb0 nc_start0 nc_start1 nc_start2 nc_start3 vdd vss quad_record

* vernier
* the rails invert at every stage, so the rising pair is on the b rails after an odd
* number of stages; each arbiter reads the rising start node against the one before it
xst0 s0 sb0 t0 tb0 s1 sb1 t1 tb1 vdd vss vern_stage
xar0 tb1 sb1 sb0 v0 nv0 vdd vss saff
xst1 s1 sb1 t1 tb1 s2 sb2 t2 tb2 vdd vss vern_stage
xar1 t2 s2 s1 v1 nv1 vdd vss saff
xst2 s2 sb2 t2 tb2 s3 sb3 t3 tb3 vdd vss vern_stage
xar2 tb3 sb3 sb2 v2 nv2 vdd vss saff
xst3 s3 sb3 t3 tb3 s4 sb4 t4 tb4 vdd vss vern_stage
xar3 t4 s4 s3 v3 nv3 vdd vss saff
xst4 s4 sb4 t4 tb4 s5 sb5 t5 tb5 vdd vss vern_stage
xar4 tb5 sb5 sb4 v4 nv4 vdd vss saff
xst5 s5 sb5 t5 tb5 s6 sb6 t6 tb6 vdd vss vern_stage
xar5 t6 s6 s5 v5 nv5 vdd vss saff
xst6 s6 sb6 t6 tb6 s7 sb7 t7 tb7 vdd vss vern_stage
xar6 tb7 sb7 sb6 v6 nv6 vdd vss saff
xst7 s7 sb7 t7 tb7 s8 sb8 t8 tb8 vdd vss vern_stage
xar7 t8 s8 s7 v7 nv7 vdd vss saff
xst8 s8 sb8 t8 tb8 s9 sb9 t9 tb9 vdd vss vern_stage
xar8 tb9 sb9 sb8 v8 nv8 vdd vss saff
xst9 s9 sb9 t9 tb9 s10 sb10 t10 tb10 vdd vss vern_stage
xar9 t10 s10 s9 v9 nv9 vdd vss saff
xst10 s10 sb10 t10 tb10 s11 sb11 t11 tb11 vdd vss vern_stage
xar10 tb11 sb11 sb10 v10 nv10 vdd vss saff
xst11 s11 sb11 t11 tb11 s12 sb12 t12 tb12 vdd vss vern_stage
xar11 t12 s12 s11 v11 nv11 vdd vss saff
xst12 s12 sb12 t12 tb12 s13 sb13 t13 tb13 vdd vss vern_stage
xar12 tb13 sb13 sb12 v12 nv12 vdd vss saff
xst13 s13 sb13 t13 tb13 s14 sb14 t14 tb14 vdd vss vern_stage
xar13 t14 s14 s13 v13 nv13 vdd vss saff
xst14 s14 sb14 t14 tb14 s15 sb15 t15 tb15 vdd vss vern_stage
xar14 tb15 sb15 sb14 v14 nv14 vdd vss saff
xst15 s15 sb15 t15 tb15 s16 sb16 t16 tb16 vdd vss vern_stage
xar15 t16 s16 s15 v15 nv15 vdd vss saff
xst16 s16 sb16 t16 tb16 s17 sb17 t17 tb17 vdd vss vern_stage
xar16 tb17 sb17 sb16 v16 nv16 vdd vss saff
xst17 s17 sb17 t17 tb17 s18 sb18 t18 tb18 vdd vss vern_stage
xar17 t18 s18 s17 v17 nv17 vdd vss saff
xst18 s18 sb18 t18 tb18 s19 sb19 t19 tb19 vdd vss vern_stage
xar18 tb19 sb19 sb18 v18 nv18 vdd vss saff
xst19 s19 sb19 t19 tb19 s20 sb20 t20 tb20 vdd vss vern_stage
xar19 t20 s20 s19 v19 nv19 vdd vss saff
xst20 s20 sb20 t20 tb20 s21 sb21 t21 tb21 vdd vss vern_stage
xar20 tb21 sb21 sb20 v20 nv20 vdd vss saff
xst21 s21 sb21 t21 tb21 s22 sb22 t22 tb22 vdd vss vern_stage
xar21 t22 s22 s21 v21 nv21 vdd vss saff
xst22 s22 sb22 t22 tb22 s23 sb23 t23 tb23 vdd vss vern_stage
xar22 tb23 sb23 sb22 v22 nv22 vdd vss saff
xst23 s23 sb23 t23 tb23 s24 sb24 t24 tb24 vdd vss vern_stage
xar23 t24 s24 s23 v23 nv23 vdd vss saff
.ends tdc
