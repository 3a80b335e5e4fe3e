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
corner in CI; the figures typed here are from CI's run of 22 December 2026 on a clean clone. Rows not met or not built are in `signoff/pending`, which CI prints, each with its best figure.

Oscillator (osc bench, schematic):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lowest frequency, every bank on (GHz) | 2.836 | 2.616 | 3.077 | ≤ 3.12 |
| highest frequency, every bank off (GHz) | 3.503 | 3.326 | 3.689 | ≥ 3.28 |
| least coarse band overlap (band) | 0.342 | 0.234 | 0.383 | ≥ 0.2 |
| least fine span (coarse steps) | 1.53 | 1.37 | 1.60 | ≥ 1.2 |
| I-to-Q lag, started with Q leading (deg) | 90.0 | 90.0 | **270.0** | 80 to 100 |
| tank amplitude, every bank on (V) | 0.415 | **0.206** | 0.552 | ≥ 0.4 |
| loaded tank Q, share of the coil's | 0.537 | 0.545 | 0.551 | 0.8 (design review) |
| largest voltage across a core device (V) | 1.43 | 1.25 | 1.76 | |
| oscillator power, both cores (mW) | 11.17 | 12.91 | 10.58 | 9 (budget, tt) |
| CPU of the run (s) | 429 | 442 | 409 | |

TDC (tdc bench, schematic):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| mean vernier step (ps) | 6.27 | 10.24 | 4.77 | ≤ 12 (stretch) |
| 7δ of the dither delay, read at the delayed reference (steps) | 1.35 | 1.19 | 1.26 | 1.0 to 1.5 |
| 7δ, from the bench's ramp fit (steps) | 1.15 | **0.93** | 1.38 | 1.0 to 1.5 |
| outputs settled after the reference edge (ns) | 2.27 | 2.44 | 2.16 | 2 (budget) |
| monotonic across the quadrant seams | yes | no (2 outliers) | yes | |
| TDC power (mW) | 0.51 | 0.53 | 0.60 | 1 (budget) |
| CPU of the run (s) | 200 | 212 | 244 | |

Loop in the model (model bench: the phase-domain model with a bit-exact copy of the logic, its
parameters from the bench's own oscillator, TDC calibration, impulse-sensitivity and `.noise` runs at
the corner; jitter and phase noise are estimates from simulated sensitivities and device noise):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| TDC step and Nq from the calibration ramp (ps, codes) | 6.84, 11.42 | 10.36, 7.54 | 4.84, 16.14 | |
| dither step δ (vernier steps) | 0.152 | 0.121 | 0.192 | 7δ of 1.0 to 1.5 |
| bandwidth (MHz), 5 ps phase modulation, noise, quantisers, ΣΔ and dither on | 1.918 | 1.950 | 1.947 | 1.5 to 2.5 |
| peaking (dB) | 1.53 | 1.86 | 1.58 | ≤ 2 |
| cold lock, reset release to under 10 ps (µs) | 30.9 | **53.1** | 31.0 | ≤ 50 |
| standby relock after a 100 ps step, worst of 32 restart phases (µs) | 0.98 | 0.99 | 0.98 | ≤ 2 |
| integrated jitter 10 kHz to 50 MHz, estimate (ps) | 1.19 | **3.10** | 0.86 | ≤ 2 at ss |
| phase noise at 1 MHz, free-running oscillator, estimate (dBc/Hz) | −114.4 | −111.0 | −117.3 | |
| CPU of the run (s) | 495 | 467 | 510 | |

At ss the calibration reads 7δ as 0.85 vernier steps, so the dither no longer linearises the TDC and
the jitter estimate rises to 3.10 ps (fine-step quantisation 0.65 ps, TDC quantisation 0.74 ps,
oscillator thermal noise 0.25 ps as linear sources, 1.02 ps together, while the quantisers alone in
the cycle-by-cycle loop give 3.05 ps, so the rest comes from their nonlinear interaction); the ss cold lock also
misses. Both are listed. At tt the estimate splits into fine-step quantisation 0.52 ps, TDC
quantisation 0.48 ps and oscillator thermal noise 0.17 ps. `doc/phase_noise.png` (made by `make
model-plot`) shows the phase noise by source at tt. The model's cold lock is noiseless.

Logic (logic bench, RTL in Icarus through cocotb around the model): 19 cases, 0 failures; reset test
0 unknown outputs of 157 checked bits. The integrator-sign fault (a patch applied to a copy) is
caught by the logic bench row in CI; a separate run of the bench with the patch failed 15 of the 19
cases, and the clean bench took 96 s of CPU there. The unplaced timing estimate (`make logic-timing`,
run separately) misses at ss by 2.50 ns and passes at ff.

Power (power bench, tt, schematic plus the logic's unplaced estimate): 63.8 mW against 50, with the
analog blocks taking 55.1 mW (the lanes 24.9 of it) and the logic 8.7 mW at a toggle share of 0.2 (3.3
before its calibration blocks). The lane converters, the TDC's converters, the oscillator cores and
the logic are over their budgets; see the pending list.

Closed transistor loop (loop bench, a long target): met at tt in `make loop` (run at commit 82f6263, schematic and
d_cosim): the settling run started 121.4 ps from its lock phase, met the stop rule at cycle 36 and held
4.33 ps over its 30-cycle window (the two halves 0.74 ps apart, the logic's mean error −2.52 ps); the
ten whole-transistor cycles started 63.7 ps from lock, the divider counted 32 in every period, and the
phase followed the model's trajectory within 8.2 % of the start (5.5 % for the settling run). The
bench took 97.8 min of CPU at tt on a shared host: the settling run 2972 s (74 cycles, 3.9 s a
simulated ns), the whole deck's presets 815 s and its ten cycles 1802 s (about 10 s a ns), the TDC
calibration 120 s and the oscillator probes 84 s. Three corners would take about 290 minutes, over
CI's 200 minutes of CPU in all, so the loop rows stay on the pending list, and ss and ff are not run
yet. The whole-deck runs of that run still had device bypass on, which the project has since kept
out of every deck with a transistor oscillator. `doc/loop_lock_tt.png` shows the run's lock transient.

CI (`.ci/run` on a clean clone, 8 cores, 22 December 2026): 14.7 min of wall time and 74.5 min of CPU in
all, with SIGNOFF OPEN (every failed row on the pending list). On a two-core machine the same CPU
would take roughly 40 minutes.

## The loop bench

`make loop CORNER=tt` runs the `loop` bench of `long/loop.toml`. It is not part of CI, because a corner
costs more CPU than CI's budget allows. The bench calibrates the TDC at the corner in its own run (Nq and the seam, fitting the count on
the simulated delay),
finds the band and the fine code with its own oscillator probes, and then runs two runs, as the
architecture's Benches section allows where the whole transistor deck would take over 30 minutes of
CPU a corner:

- the settling run: a behavioural oscillator and divider fitted to the bench's own oscillator runs at
  the corner, with the TDC's buffers and converters, the dither delay and the TDC on transistors and
  the logic through d_cosim and Verilator; it starts at least 100 ps from lock with the integrator
  preset from the phase-domain model and runs a fixed count of reference cycles past the model's stop
  cycle;
- the short run: ten reference cycles with every analog block on transistors, started about 50 ps from
  lock at the fine code and integrator where a whole-deck run of its presets reads 3.2 GHz, which show
  the divider's count of 32 and a phase that follows the model's trajectory.

Both runs print their own figures and CPU. The stop rule is the architecture's: 30 cycles under 10 ps,
the two halves' mean phases within 2 ps, the logic's own mean error within 3 ps of zero and every logic
error under 10 ps, so that a false lock across a quadrant seam never passes. `make loop-plot CORNER=tt` draws
the lock transient from a run's records (`doc/loop_lock_tt.png`).

ngspice's device bypass (`.options bypass=1`) is used in the TDC bench and the settling run only: it
keeps a device's last currents while its terminals barely move, which cut the TDC bench's CPU from 291
to 200 s at tt with the same figures, but it stopped a transistor tank from growing from its start kick
at ss, so no deck with a transistor oscillator uses it.

## Blocks

| block | cells and levels | function |
|---|---|---|
| coil | `coil_pi` | 2 nH differential pi model, Q `coil_q` at 3.2 GHz (10, 11, 12 at ss, tt, ff), ideal L, R and C as the kit has no inductor |
| oscillator core | `qvco_core` ×2 | class-C `nfet_g5v0d10v5` pair in deep n-well, gates through Cb and Rb, bodies driven from the other tank through a lag resistor |
| banks | `bank_coarse_bit`, `bank_fine_bit` | binary banks of one unit MIM cell, a code of 1 closes the switch and lowers the frequency |
| oscillator level | `spice/qvco.spice` | both cores, both coils, banks and the body coupling with its 180° twist |
| bias | `bias_beta`, `tail_dac` | thick-oxide beta multiplier with start-up, 4-bit tail |
| buffers | `cmlbuf`, `cml2cmos`, `cml2cmos_lite`, `spice/lanes.spice` | AC-coupled CML buffers and CML-to-CMOS converters into the lane load |
| divider | `div2_cml`, `tspc_div2`, `spice/divider.spice` | CML /2, then four TSPC /2 |
| dither delay | `ref_dtc` | 4-bit delay of the TDC's reference (codes 0 to 14), pmos unit loads (2.3 µm each); the top level still holds its code at 0 rather than the logic's dither code |
| TDC | `quad_sampler`, `saff`, `vern_stage`, `edge_gate`, `edge_latch`, `ref_gate`, `spice/tdc.spice` | quadrant samplers and a 24-stage vernier with sense-amplifier arbiters |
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
register block (addr[3:0], wdata[7:0], we, rdata[7:0]). A preset load (used by the loop bench) loads
codes, integrator, Nq, set point and dither gain and goes straight to acquisition, never dropping the
bias or core enables. `bamquad/control.py` is a bit-exact copy of the logic, which the tests compare
with the RTL edge by edge, and which the model and the logic bench use.

For d_cosim, `cosim_top` has four 32-bit input vectors and one 32-bit output vector, because the
Verilator shim handles ports of up to 32 bits.

| port | bits | signal |
|---|---|---|
| d_in0 | 0, 1, 2, 3 | reference clock, reset (low), preset load, divider output |
| d_in0 | 7:4, 31:8 | TDC quadrant samples, vernier thermometer (24 codes) |
| d_in1 | 4:0, 10:5, 20:11, 24:21 | preset coarse, fine, integrator (four fraction bits), tail |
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

which runs the project's pytest suite (measurement code, the model, the logic in Icarus and Verilator
against its Python copy). `.ci/run` installs the Python packages, builds everything, runs `make test`,
then `signoff run` whole on each configuration in `signoff/`, prints `signoff/pending` and its own wall
and CPU time. The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.

Further targets, each at one corner (`CORNER=tt`, `ss` or `ff`):

| target | what it runs |
|---|---|
| `make bench-osc`, `make bench-tdc`, `make bench-model`, ... | one sign-off bench at one corner |
| `make blocks` | buffer, converter, reference buffer and divider figures |
| `make loop-behavioural` | the behavioural loop through d_cosim |
| `make loop`, `make loop-plot` | the transistor loop bench and its lock transient plot |
| `make model-plot` | the phase noise by source at tt (`doc/phase_noise.png`) |
| `make logic-timing` | unplaced Yosys and OpenSTA estimate of the logic at ss and ff |

## References

"A Design of Ultra-Low-Voltage Quadrature VCO", Microelectronics & Computer, 2014 (title given in
translation), sections 2.1 and 2.3, for the class-C gate bias and the back-gate coupling network.
