# Bamquad

Bamquad is a 3.2 GHz quadrature clock generator IP for a four-lane 6.4 Gb/s half-rate serial receiver on
SKY130, at 1.8 V ±5 % from −40 to 125 °C. It is an all-digital integer-N PLL. Two class-C LC cores are
coupled through the bodies of their deep n-well NMOS pairs, with no coupling transistors, and give the I
and Q clocks. Switched MIM banks tune the oscillator, a two-step vernier TDC behind a dither delay
compares it with the 100 MHz reference, a CML and TSPC chain divides it by 32, and a synthesisable
controller clocked by the reference searches the band, normalises the TDC's gain and closes the loop.

```
 ref 100 MHz ─► refbuf ─┬────────────────────────────────────► ctrl (SystemVerilog, clocked by ref)
                        │                                          │ coarse[4:0] fine[5:0] tail[3:0]
                        └─► ref_dtc ─► tdc ◄─ I,Ib,Q,Qb (CMOS) ◄───┼─ cml2cmos ◄─ cmlbuf (tdc) ◄─┐
                              ▲ dither[3:0]   quad[3:0] vern[23:0] ▼ enables, dither (kit buffers)│
   bias_beta, tail_dac ─► qvco: core I ◄─body─► core Q, coarse and fine banks ──────────────────┤ tanks I±, Q±
                                                                                                ├─► cmlbuf (lane) ─► cml2cmos ─► CKI CKIb CKQ CKQb
              div_out 100 MHz ◄─ TSPC /2 ×4 ◄─ cml2cmos_lite ◄─ CML /2 ◄─ cmlbuf (div) ◄────────┘
```

## Results

No block is drawn yet: every figure below is from the schematic, or from the phase-domain model with
parameters from schematic runs, and says which. `signoff run signoff/bamquad.toml` makes them at each
corner in CI. The oscillator, TDC, model, power, converters and loop figures typed here are from a
clean clone's `.ci/run` at 5be6da4 (25 December 2026, on 8 cores).
Rows not met or not built are in `signoff/pending`, which CI prints, each with its best figure.

Oscillator (osc bench, schematic, at tail code 11; the p-well to deep n-well junction as its kit-valued
MIM estimate):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lowest frequency, every bank on (GHz) | 2.859 | 2.635 | 3.091 | ≤ 3.12 |
| highest frequency, every bank off (GHz) | 3.559 | 3.386 | 3.734 | ≥ 3.28 |
| least coarse band overlap (band) | 0.388 | 0.362 | 0.399 | ≥ 0.2 |
| least fine span (coarse steps) | 1.62 | 1.56 | 1.65 | ≥ 1.2 |
| I-to-Q lag, started with Q leading (deg) | 90.0 | 90.0 | 90.0 | 80 to 100 |
| tank amplitude, every bank on (V) | 0.503 | 0.410 | 0.573 | ≥ 0.4 |
| loaded tank Q, share of the coil's | 0.567 | 0.621 | 0.506 | 0.8 (design review) |
| largest voltage across a core device (V) | 1.55 | 1.38 | 1.83 | |
| oscillator power, both cores (mW) | 11.22 | 12.95 | 10.63 | 9 (budget, tt) |
| one-exponential fit of the 200 ns restart run, to a quarter of a fine step (ns); misses a slower part of the recovery | 454 | 571 | 389 | |
| CPU of the run (s) | 1301 | 1334 | 1313 | |

At the crossings (`make crossings`, schematic) the oscillator meets every row at ff_hot_low and
ss_passives_low, but its amplitude with every bank on falls to 0.149 V at ss_cold and 0.236 V at
ff_passives_high, where the bias gives the tail too little current (listed).

Bias start (bias_start bench, schematic, `signoff sim` at e2719f8): the beta multiplier and tail DAC
with their top-level loads start from four supply ramps, a 1 ns and a 10 µs ramp with both enables
rising with the supply, and a 100 µs ramp followed 10 µs later by both enables or by `en_bias` with
`en_core` 1 µs on. The figures are the worst of −40 and 125 °C and 1.71 and 1.89 V at each corner.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| least core tail current 40 µs after `en_bias`, tail code 8 (mA) | 1.48 | 1.27 | 1.81 | ≥ 0.5 |
| `en_bias` to vbn at 90 % of its final value (ns) | 22.5 | 24.7 | 20.7 | ≤ 1000 (bias wait) |

Converters (converters bench, schematic; `signoff sim` at 33a4f1b read the same): the analog top with
its own lane loads and the TDC's input stages, at tail code 8, fine 32 and a coarse code near 3.2 GHz
at the corner (13, 5 and 25; 3.17 to 3.23 GHz), the tanks kicked at 1 ns and read from 10 to 20 ns.
The figures are the worst of −40 and 125 °C and 1.71 and 1.89 V at each corner; an edge is a rise from
20 % to 80 % of the supply.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| least tank amplitude, differential peak (V) | 0.291 | 0.211 | 0.408 | |
| least full-swing edges of a lane clock, of 32 tank periods | 31 | 31 | 31 | |
| longest time without an edge on a lane clock (periods) | 1.093 | 1.093 | 1.050 | ≤ 1.5 |
| least lane clock swing (% of the supply) | 103.7 | 102.5 | 103.3 | ≥ 90 |
| largest lane clock duty error (%) | 1.631 | 2.359 | 1.680 | ≤ 3 |
| longest time without an edge on a TDC phase (periods) | 1.023 | 1.001 | 1.036 | ≤ 1.5 |
| least TDC phase swing (% of the supply) | 105.6 | 105.9 | 104.6 | ≥ 90 |
| largest TDC phase duty error (%) | 1.874 | 3.438 | 1.375 | |
| CPU of a run (s) | 93 to 121 | 115 to 138 | 127 to 183 | |

A read window holds one edge fewer than tank periods where its first edge starts before the window.
Swings over 100 % are overshoot past the rails.

TDC (tdc bench, schematic; the reference walks 3.8 ps a read over 11 oscillator periods, and the
outputs are read at the falling reference edge, where the logic captures them):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| mean vernier step (ps) | 6.13 | 7.20 | 4.56 | ≤ 12 (stretch) |
| Nq from the fit, quadrant widths (codes) | 12.74, 12.53 to 13.08 | 10.86, 10.64 to 11.40 | 17.14, 16.91 to 17.40 | |
| ramp spacing (vernier steps) | 0.66 | 0.58 | 0.95 | under 1 |
| monotonic as the logic decodes it | 1 | 1 | **0** (a seam fall of 1.81 codes) | 1 |
| outliers, illegal quadrants, undecided reads, ties | 0, 0, 0, 0 | 0, 0, 0, 0 | 2, 0, 0, 0 | |
| 7δ of the dither delay, read at the delayed reference (steps) | 1.19 | 1.10 | 1.38 | 1.0 to 1.5 |
| 7δ, from the bench's ramp fit (steps) | 1.21 | 1.12 | 1.46 | 1.0 to 1.5 |
| outputs settled after the reference edge (ns) | **2.05** | **2.57** | 1.76 | 2 (budget) |
| TDC power (mW) | 0.55 | 0.55 | 0.61 | 1 (budget) |
| CPU of the run (s) | 1172 | 1179 | 1319 | about 240 (budget) |

The dither delay's unit is a gate load on the far node of the start line's own kit resistor, so that
δ follows the resistor as the vernier step does. At the passive crossings (`make crossings BENCH=tdc`
at 1742ad5, schematic) 7δ reads 1.38 steps at ss_passives_low and 1.07 at ff_passives_high, where the
earlier pmos units read 2.70 and 0.66. Both crossings then read monotonic 0 with one-code falls; with
the arbiters' nor latch (84e116e) ff_passives_high reads 1 and ss_passives_low 0 on undecided reads
(listed). The bench costs about three times its CPU budget (listed).

Loop in the model (model bench at tail code 11: the phase-domain model with a bit-exact copy of the
logic, its parameters from the bench's own oscillator, TDC calibration, impulse-sensitivity and
`.noise` runs at the corner; jitter and phase noise are estimates from simulated sensitivities and
device noise):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| TDC step and Nq from the calibration ramp (ps, codes) | 6.16, 12.68 | 7.52, 10.39 | 4.52, 17.28 | |
| dither step δ (vernier steps) | 0.186 | 0.149 | 0.215 | 7δ of 1.0 to 1.5 |
| bandwidth (MHz), 5 ps phase modulation, noise, quantisers, ΣΔ and dither on | 1.935 | 1.928 | 1.922 | 1.5 to 2.5 |
| peaking (dB) | 1.61 | 1.60 | 1.53 | ≤ 2 |
| cold lock, reset release to under 10 ps (µs) | 31.56 | 31.67 | 31.73 | ≤ 50 |
| standby relock after the 80-edge wake wait and a 100 ps step, worst of 32 restart phases (µs) | 1.78 | 1.81 | 1.75 | ≤ 2 |
| integrated jitter 10 kHz to 50 MHz, estimate (ps) | 1.10 | 1.52 | 0.93 | ≤ 2 at ss |
| phase noise at 1 MHz, free-running oscillator, estimate (dBc/Hz) | −114.7 | −114.9 | −113.7 | |
| CPU of the run (s) | 1346 | 1359 | 1506 | |

At ss the jitter estimate splits into fine-step quantisation 0.68 ps, TDC quantisation 0.53 ps and
oscillator thermal noise 0.15 ps as linear sources (0.89 ps together), while the quantisers alone in
the cycle-by-cycle loop give 1.49 ps. The vernier fault (the start lines' resistors at twice their
length, a patch applied to a copy) is planted against this row: in the same CI run the model bench at
ss read 2.84 ps on the patched copy (step 15.28 ps, peaking 2.21 dB) against 1.52 ps clean. A loop
that does not lock is a result of the model bench, not a failure: it then prints the rms phase error
over its run's last window as its jitter (`jitter_locked = 0`) and the run's length as its cold lock
or relock (`cold_lock_settled`, `relock_settled`), and it exits non-zero only when a simulation failed
or its inputs are missing. Its TDC calibration runs its continuous ramp in three pieces side by side,
which read every read as one whole ramp at tt, ss and ff. `doc/phase_noise.png` (made by
`make model-plot`) shows the phase noise by source at tt, from an earlier run. The model's cold lock
is noiseless.

Logic (logic bench, the RTL at the chip's 24 vernier codes in Icarus through cocotb around the
phase-domain model, a separate `signoff sim` run at 9bf7f81): 20 cases, 0 failures, 101 s of CPU;
reset test 0 unknown outputs of 157 checked bits. The integrator-sign fault (a patch applied to a
copy) is caught by the logic bench row; the bench on a patched copy at the same commit failed 16 of
the 20 cases. The unplaced timing estimate (`make logic-timing` at a1c2016, 24 vernier codes, resized netlist)
misses at ss by 2.40 ns on the full cycle and 2.26 ns on the sample path, and passes at ff (sample path 4.81 ns, full cycle 6.11 ns).

Power (power bench, tt, at tail code 11, schematic plus the logic's unplaced estimate at 24 vernier
codes): 64.6 mW against 50, with the analog blocks taking 55.8 mW (the lanes 25.3 of it) and the logic
8.8 mW at a toggle share of 0.2. The lane converters, the TDC's converters, the oscillator cores and
the logic are over their budgets; see the pending list.

Closed transistor loop (loop bench, in CI at tt, ss and ff since 5b1cfda; schematic and d_cosim,
windowed settling run with the logic's dither code reaching `ref_dtc`; from the clean clone's
`.ci/run` at 5be6da4):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| stop rule met, cycle where the hold window starts | 1, 66 | 0, 64 (the last 30 cycles) | 1, 55 | |
| start of the settling run (ps) | 144.2 | 119.5 (against the first read's set point) | 130.4 | ≥ 100 |
| lock error over the 30 hold cycles (ps) | 2.60 | **81.3** (the logic's largest) | 4.07 | ≤ 10 |
| settling run and ten whole-deck cycles against the model (%) | 2.59, 12.8 | **197.7**, 15.4 | 4.30, 9.70 | ≤ 20 |
| CPU of the bench (min), its chain of calibration and settling run (min of wall time) | 104.7, 79.4 | 91.4, 58.8 | 123.9, 76.9 | about 50, 35 (budget) |

In that run the calibration in three pieces took 22.9 min of wall time at tt (6.0 min at 9fc57c3
beside fewer runs) and the settling stage 56.5, because up to 26 ngspice runs shared the 8 cores.
At ss the run sits where the TDC reads a quadrant off in about every other cycle,
because the quadrant samplers and the vernier's stop gate disagree near a seam, so the logic's error
swings while the phase stays 100 to 124 ps from its set point (listed). `doc/loop_lock_tt.png` shows
the tt run at 84e116e.

Oscillator restart (osc bench, schematic, d012458 at ss and ff, 861bba7 at tt with the earlier 100 um
core switch): from the standby operating point (bias on, tail and buffers off, every coupling node at
its common mode, coarse 16 and fine 32), with the core enable raised through a kit buffer and a kick
of sqrt(kT/C) on the I tank (58, 67 and 51 uV at tt, ss and ff), the one-exponential fit that the
bench makes over its 200 ns run puts the frequency within a quarter of a fine step of its final value
after 456, 571 and 389 ns. That fit misses a slower part of the recovery. In a 1.5 us run of the same
deck at tt (outside sign-off), the frequency keeps falling below the fit's final value with a time
constant of about 480 ns, is still falling at the end of the 80-edge wake wait, and comes within a
quarter of a fine step of its final value only after it. The restart is slow because the tail node
floats to 1.36 V in standby and its fall at the wake pulls the gate bias down by about 40 mV, whose
first recovery has a time constant of about 95 ns at tt. The wake wait's reset value is 80 reference
edges (0.8 us), and the model's standby relock waits it, starting the relock from a settled
oscillator.

Whole transistor loop as the standby exit (`make loop-whole CORNER=tt` at 06cb3ac, schematic, every
analog block on transistors, the logic through d_cosim): not a valid check of the wake wait, and not
run to the stop rule. The deck never reset the logic, whose Verilator registers power up out of reset,
so the logic waited about one edge where its wake wait asked for 60 (the reset value then). The loop
started during the restart's drift, its delay error went from 184 to 239 ps and then fell without a
slip to 53 ps over about 73 cycles, the logic's own error came from 135 ps to about 10 ps near cycle
50, and the divider counted 32 in every period. The bench then stopped where the logic's Python copy,
which waits its wake wait, left the run's fine code. It took 116 min of CPU (the whole deck 6195 s at
7.8 s a simulated ns). The deck now pulses the logic's reset and holds standby for five edges before
the exit. Its run of 61 loop cycles after the 80-edge wake wait (`make loop-whole CORNER=tt` at
77932a1) was killed by the kernel for memory after 2 h of its 2.7 h of CPU, when a CI run started
beside it, and left no figures, so the standby exit on the whole chip is still unmeasured (listed). The earlier run from start kicks at 0 V
(f50b508), which slipped a cycle about every 35 cycles, is shown in `doc/loop_whole_tt.png`.

CI cost. With the loop bench at its three corners, a clean clone's `.ci/run` at 96c7638 took 93.3
min of wall time and 477 of CPU on 8 cores, the loop 282 of it, against a budget of 60 min and 320.
Three cuts were tried. The windowed calibration in three pieces side by side took 476 s of wall time
at tt against 1055 s in one run and is adopted (listed, `loop_cpu`); six pieces read every read alike
at tt but put the machine out of memory, since each run of the tdc deck holds 1.1 to 1.5 GB. The
converters' window costs 19.8 s of CPU a TDC read at a 10 ns reference against 12.6 s on the benches'
packed ramp, so it does not cut their ramps. A single whole-deck run for the presets and the ten
cycles (71ac3e4) saved 175 s at tt but missed the model at ss and ff, and was not adopted. Lowering the
other benches' priority (c7cf6e6) made CI at 1b7289e fail after 103.3 min of wall time and 495.5 of
CPU, with the power and logic benches out of their minutes; it is undone, the logic bench runs its
cases in four Icarus runs side by side, and every bench's minutes is about 2.5 times its wall time in
a loaded CI run. A clean clone's `.ci/run` at 5be6da4 (environment emptied, 8 cores, 24 GB without
swap) exited 0 with SIGNOFF OPEN in 101.6 min of wall time and 594.1 of CPU, over the 60 and 320
asked; at b2ecb1c, before the converters bench, it took 84.0 and 473.3. The converters bench's twelve
runs took 26.1 min of CPU, and the same osc runs took 1301 to 1334 s a corner against 815 to 865 s at
b67e404, with more runs side by side. The loop's figures are in the table above; at b2ecb1c it met
the stop rule at tt (3.65 ps) and ff (3.50 ps) and missed at ss (87.6 ps).

## The loop bench

The `loop` bench of `signoff/bamquad.toml` runs in CI at tt, ss and ff (`make loop CORNER=tt` runs it
at one corner). It calibrates the TDC at the corner under the settling run's windowed drive (Nq, the
seam and the dither delay, fitting the count on the simulated delay) in three runs side by side, each
a contiguous third of the ramp's reads with the ramp's two warm-up edges before it and its reference
shifted so that every read meets the oscillator at the phase, dither code and previous read that it
meets in the whole ramp. Beside them it finds the band and the fine code with its own oscillator
probes. It then runs two runs side by side, as the architecture's Benches section allows where the
whole transistor deck would take over 30 minutes of CPU a corner:

- the settling run: a behavioural oscillator and divider fitted to the bench's own oscillator runs at
  the corner, with the TDC's buffers and converters, the dither delay and the TDC on transistors and
  the logic through d_cosim and Verilator. The oscillator rests at its common mode outside a window
  from 4 ns before each reference edge to 1.5 ns after it while its phase keeps integrating, and the
  TDC's converters are enabled only in that window, since at ss they need about 4 ns to settle. The
  time step is held under 6.25 ps from 0.6 ns before the edge to 3.0 ns after it, by three sines on
  nodes of their own. The run starts at least 100 ps from lock with g_d from the calibration and the
  integrator preset that the phase-domain model, judged by the logic's own error, finds best over
  neighbouring presets and starts, and it runs a fixed count of reference cycles past the model's
  stop cycle;
- the short run: ten reference cycles with every analog block on transistors, started about 50 ps from
  lock at the fine code and integrator where a whole-deck run of its five preset cycles reads 3.2 GHz,
  which show the divider's count of 32 and a phase that follows the model's trajectory; the model
  carries the frequency drift of those preset cycles.

Both runs print their own figures and CPU, and the bench prints its wall time by stage. A run that
misses the stop rule is a result: the bench prints `stop_rule_met = 0`, judges the last 30 cycles as
its hold window, takes its start against the set point read at the first edge, and gives as its lock
error the worse of the window's largest phase gap and the logic's largest own error, so that a loop
held off its set point never passes on a small phase gap. It exits non-zero only when a simulation
failed or the logic's Python copy left the run's fine codes. The stop rule is the architecture's: 30 cycles under 10 ps,
the two halves' mean phases within 2 ps, the logic's own mean error within 3 ps of zero and every logic
error under 10 ps, so that a false lock across a quadrant seam never passes. The logic's own error is
taken from its bit-exact Python copy replayed on the run's TDC reads and dither codes, with g_d as its
LMS tracks it, and the bench fails if the copy's fine codes ever differ from the run's. The logic's
outputs leave d_cosim after the kit flop's clock-to-output at the corner (270, 570 and 170 ps at tt, ss
and ff), so that the dither code reaches `ref_dtc` after the TDC's sampler clock, as on the chip. `make loop-plot CORNER=tt`
draws the lock transient from a run's records (`doc/loop_lock_tt.png`). `make loop-whole` runs the
whole transistor deck as the chip's standby exit for 61 loop cycles, and `make
loop-smoke` runs both loop decks for two cycles to show that they build and that the dither code moves.

The loop decks keep ngspice's trtol at 7 (`set xtrtol=7`), as in the block benches that fit them:
any XSPICE bridge otherwise lowers it to 1 for the whole circuit, which took 1.5 times the time points.
The logic's enables leave its d_cosim wrapper inverted, and the decks' enable bridges invert them back,
so that d_cosim's reset value reads as enabled and the preset bias holds from the operating point.

ngspice's device bypass (`.options bypass=1`) is used in the TDC bench and the settling run only: it
keeps a device's last currents while its terminals barely move, which cut the TDC bench's CPU from 291
to 200 s at tt with the same figures, but it stopped a transistor tank from growing from its start kick
at ss, so no deck with a transistor oscillator uses it.

## Blocks

| block | cells and levels | function |
|---|---|---|
| coil | `coil_pi` | 2 nH differential pi model, Q `coil_q` at 3.2 GHz (10, 11, 12 at ss, tt, ff), ideal L, R and C as the kit has no inductor |
| oscillator core | `qvco_core` ×2 | class-C `nfet_g5v0d10v5` pair in deep n-well, gates through Cb and Rb, bodies driven from the other tank through a lag resistor; the p-well to deep n-well junction as a 136 fF kit MIM estimate (the kit's `pw2dn` at the body's tt bias) |
| banks | `bank_coarse_bit`, `bank_fine_bit` | binary banks of one unit MIM cell, a code of 1 closes the switch and lowers the frequency |
| oscillator level | `spice/qvco.spice` | both cores, both coils, banks and the body coupling with its 180° twist |
| bias | `bias_beta`, `tail_dac` | thick-oxide beta multiplier whose start-up device pulls the mirror gate low until the multiplier node is up, 4-bit tail with a 400 um core switch in series with each tail, opened by `en_core` in standby |
| buffers | `cmlbuf`, `cml2cmos`, `cml2cmos_lite`, `spice/lanes.spice` | AC-coupled CML buffers and CML-to-CMOS converters into the lane load; a converter decides on the crossing with a pair into a low-Vt mirror, then restores full swing with AC-coupled self-biased stages |
| divider | `div2_cml`, `tspc_div2`, `spice/divider.spice` | CML /2, then four TSPC /2 |
| dither delay | `ref_dtc` | 4-bit delay of the TDC's reference (codes 0 to 14): an inverter drives the vernier start line's kit resistor, whose far node carries 0.52 µm nmos gate units switched by the inverted code, so that δ follows the resistor as the vernier step does; driven by the logic's dither code through kit buffers |
| TDC | `quad_sampler`, `saff`, `vern_stage`, `edge_gate`, `edge_latch`, `ref_gate`, `spice/tdc.spice` | quadrant samplers and a 24-stage vernier with sense-amplifier arbiters, each buffered by inverters into a nor latch so that its decision does not depend on the last one |
| reference buffer | `refbuf` | Schmitt input from a 50 Ω source |
| top level | `spice/bamquad.spice` | all analog blocks, with kit buffers between the logic and every bank, tail, dither and enable input |
| logic | `rtl/` | `bamquad_ctrl` and its blocks, below |

## Logic

`bamquad_ctrl` is clocked by the reference. After reset it waits 1 µs for the bias, searches the band
(`band_search`: binary over 4 µs windows counting div_out, the last decision from the TDC's phase in
the two nearest bands, failure when a band at either end is past 3.2 GHz), measures Nq from the codes
that new samples land on and K_v from fine codes 24 and 40 (`tdc_norm`), and acquires. The TDC outputs
are captured while the reference is high, decoded to a phase in vernier codes and unwrapped against a
set point on a vernier code boundary in mid-quadrant. The filter (`pi_filter`) has a two-cycle
datapath with α ≈ 20.5 and ρ ≈ 0.35 scaled by the measured K_v, a ΣΔ on the fine code's fraction and
a coarse hop that shifts the integrator by the measured coarse step in the same cycle. `dither` sums
two LFSR codes into the dither delay's code, subtracts d·g_d with seven fraction bits and adapts g_d
by sign-sign LMS. `lock_detect` asks for 64 cycles under its threshold and a 4 µs divider count of
400 ± 1. The sequencer has run, hold, standby and standby exit with retained codes; `regs` holds the
register block (addr[3:0], wdata[7:0], we, rdata[7:0]). The tail register resets to 8; the oscillator
figures need 11 written to it. A preset load (used by the loop bench) loads codes, integrator, Nq, set
point and dither gain and goes straight to acquisition, never dropping the bias or core enables.
`bamquad/control.py` is a bit-exact copy of the logic, which the tests compare with the RTL edge by
edge, and which the model and the logic bench use.

For d_cosim, `cosim_top` has four 32-bit input vectors and one 32-bit output vector, because the
Verilator shim handles ports of up to 32 bits.

| port | bits | signal |
|---|---|---|
| d_in0 | 0, 1, 2, 3 | reference clock, reset (low), preset load, divider output |
| d_in0 | 7:4, 31:8 | TDC quadrant samples, vernier thermometer (24 codes) |
| d_in1 | 4:0, 10:5, 20:11, 24:21 | preset coarse, fine, integrator (four fraction bits), tail |
| d_in1 | 25 | standby request: the mode register is written every edge, standby while high and run while low (its reset value) |
| d_in2 | 8:0, 10:9, 15:11, 25:16 | Nq (four fraction bits, up to 31.94 codes), set quadrant, set count, preset dither gain |
| d_in3 | 15:0, 31:16 | proportional and integral gains (14 fraction bits) |
| d_out | 4:0, 10:5, 14:11 | coarse, fine and tail codes |
| d_out | 19:15, 20, 24:21, 28:25 | enables (bias, core, lane, TDC, divider), lock, status, dither code |

## Building and testing

The project needs ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Yosys with read_slang,
OpenSTA, Python 3 with the packages in `requirements.txt` (cocotb among them), the SKY130 PDK under
`$PDK_ROOT`, and the sign-off command `signoff`, which is the project's sign-off. `make` netlists every
xschem cell into `build/cells/` and builds the Verilator library for d_cosim. The test command is

```
make test
```

which runs the project's pytest suite (measurement code, the decks the benches write, the model, and
the logic in Icarus against its Python copy). The Verilator build of the logic is exercised by the
loop decks, not by the suite. `.ci/run` installs the Python packages, builds everything, runs `make test`,
then `signoff run` whole on each configuration in `signoff/`, prints `signoff/pending`, its own wall
and CPU time and the machine's core count. The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.

Further targets, each at one corner (`CORNER=tt`, `ss` or `ff`):

| target | what it runs |
|---|---|
| `make bench-osc`, `make bench-tdc`, `make bench-model`, ... | one sign-off bench at one corner |
| `make blocks` | buffer, converter, reference buffer and divider figures |
| `make loop-behavioural` | the behavioural loop through d_cosim |
| `make loop`, `make loop-plot` | the transistor loop bench and its lock transient plot |
| `make loop-whole`, `make loop-whole-plot`, `make loop-smoke` | the whole transistor deck to the stop rule, its plot, and a two-cycle check of both loop decks |
| `make tdc-history CORNER=ss_cold` | the TDC's reads of 16 intervals, each after a read 25 ps above and one 25 ps below it, at tt or a crossing |
| `make dither-track` | the dither delay against a 24-stage vernier chain at a sign-off corner or a crossing |
| `make crossings BENCH=osc` | the osc or tdc bench at a crossing (`ss_cold`, `ff_hot_low`, `ss_passives_low`, `ff_passives_high`) |
| `make model-plot` | the phase noise by source at tt (`doc/phase_noise.png`) |
| `make logic-timing` | unplaced Yosys and OpenSTA estimate of the logic at ss and ff |

## References

"A Design of Ultra-Low-Voltage Quadrature VCO", Microelectronics & Computer, 2014 (title given in
translation), sections 2.1 and 2.3, for the class-C gate bias and the back-gate coupling network.
