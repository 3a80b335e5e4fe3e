# Bamquad

Bamquad is a 3.2 GHz quadrature clock generator IP for a four-lane 6.4 Gb/s half-rate serial receiver on
SKY130, at 1.8 V ±5 % from −40 to 125 °C. It is an all-digital integer-N PLL. Two class-C LC cores are
coupled through the bodies of their deep n-well NMOS pairs, with no coupling transistors, and give the I
and Q clocks. Switched MIM banks tune the oscillator, a two-step TDC compares it with the 100 MHz
reference, a CML and TSPC chain divides it by 32, and a digital loop filter clocked by the reference
closes the loop.

```
 ref 100 MHz ─► refbuf ─┬──────────────────────────────► logic (SystemVerilog, clocked by ref)
                        │   quad[3:0], vern[23:0]           │ coarse[4:0] fine[5:0] tail[3:0] enables
                        └─► tdc ◄─ I,Ib,Q,Qb (CMOS) ◄───────┼─ cml2cmos ◄─ cmlbuf ◄──────────┐
                                                            ▼ (kit buffers)                  │
   bias_beta, tail_dac ─► qvco: core I ◄─body─► core Q, coarse and fine banks ───────────────┤ I±, Q±
                                                                                             ├─► lanes: cmlbuf ─► cml2cmos ─► CKI CKIb CKQ CKQb
              div_out 100 MHz ◄─ TSPC /2 ×4 ◄─ cml2cmos_lite ◄─ CML /2 ◄─ cmlbuf ◄───────────┘
```

## Results

Every figure below is from the schematic (no block is drawn yet), made by `signoff run
signoff/bamquad.toml` through the osc and tdc benches at each corner. Rows not yet met or not yet built
are listed in `signoff/pending`, which CI prints. Two rows are missed: the lowest frequency at ff is
3.129 GHz against 3.12, and at ff the oscillator started with Q leading stays in that mode.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest frequency, every bank on (GHz) | 2.879 | 2.654 | 3.129 | ≤ 3.12 | osc bench |
| highest frequency, every bank off (GHz) | 3.533 | 3.350 | 3.732 | ≥ 3.28 | osc bench |
| least coarse band overlap (band) | 0.362 | 0.328 | 0.395 | ≥ 0.2 | osc bench |
| least fine span (coarse steps) | 1.56 | 1.49 | 1.62 | ≥ 1.2 | osc bench |
| fine step K_v (MHz) | 0.445 | 0.420 | 0.448 | | osc bench |
| largest voltage across a core device (V) | 1.44 | 1.27 | 1.75 | | osc bench |
| I-to-Q lag, started with Q leading (deg) | 90.0 | 90.0 | 270.0 | 90 | osc bench |
| oscillator power (mW) | 11.2 | 12.9 | 10.5 | | osc bench |
| mean vernier step (ps) | 6.56 | 9.69 | 4.67 | ≤ 12 (stretch) | tdc bench |
| vernier codes a quadrant, Nq | 11.9 | 8.06 | 16.8 | | tdc bench |
| TDC outputs valid after ref (ns) | 2.30 | 2.41 | 2.03 | | tdc bench |
| monotonic across the quadrant seams | yes | no (1 outlier) | yes | | tdc bench |

Each osc bench run takes about 9 to 10 minutes of CPU a corner and each tdc bench run about 23 to 26.

The behavioural loop (`make loop-behavioural`) closes the same logic through d_cosim around a
behavioural oscillator, TDC and divider at tt, with K_v 0.38 MHz and a 10 ps TDC step. From a 109.5 ps
start it settles under 10 ps after 24 reference cycles and holds 2.3 ps (mean over the last 30 cycles
subtracted) or 2.6 ps (against the set point) over the last 30 of 60 cycles, in about 5 s of CPU.

The transistor loop (`make loop`, the `loop` bench of `long/loop.toml`) has every analog block on
transistors and the logic through d_cosim and Verilator. It finds the band and K_v with its own
oscillator runs, presets the bias nodes, the codes and the set point, and runs 60 reference cycles.
The deck holds about 1,900 devices, 1,030 of them in the TDC, and runs at about 12 s of CPU a
nanosecond at tt, so 60 cycles take over 2 hours. That is over the 30 minutes a corner that sign-off
allows, so the loop rows stay on the pending list until the TDC is smaller. A 12-cycle run at tt (25
minutes of CPU) closed the loop: the fine code moved from its preset of 42 with the TDC's phase, but the
oscillator lost its amplitude between 25 and 70 ns, so no lock figure was measured. A 60 ns run with
the bias saved showed why: the preset bias nodes are pulled down while the logic holds the enable low
before its first edge, vbn fell from 0.99 to 0.39 V and took about 40 ns to recover, and the
oscillator decayed meanwhile and regrew only slowly after it.

## Blocks

| block | cells and levels | function |
|---|---|---|
| coil | `coil_pi` | 2 nH differential pi model, Q 11 at 3.2 GHz, ideal L, R and C as the kit has no inductor |
| oscillator core | `qvco_core` ×2 | class-C `nfet_g5v0d10v5` pair in deep n-well, gates through Cb and Rb, bodies driven from the other tank |
| banks | `bank_coarse_bit`, `bank_fine_bit` | binary banks of one unit MIM cell, a code of 1 closes the switch and lowers the frequency |
| oscillator level | `spice/qvco.spice` | both cores, both coils, banks and the body coupling with its 180° twist |
| bias | `bias_beta`, `tail_dac` | thick-oxide beta multiplier with start-up, 4-bit tail of 1 to 3 mA a core |
| buffers | `cmlbuf`, `cml2cmos`, `cml2cmos_lite`, `spice/lanes.spice` | AC-coupled CML buffers and CML-to-CMOS converters into the lane load |
| divider | `div2_cml`, `tspc_div2`, `spice/divider.spice` | CML /2, then four TSPC /2 |
| TDC | `quad_sampler`, `saff`, `vern_stage`, `edge_gate`, `edge_latch`, `ref_gate`, `spice/tdc.spice` | quadrant samplers and a 24-stage vernier with sense-amplifier arbiters |
| reference buffer | `refbuf` | Schmitt input from a 50 Ω source |
| top level | `spice/bamquad.spice` | all analog blocks, with kit buffers between the logic and every bank, tail and enable input |
| logic | `rtl/` | TDC capture on the falling reference edge, decoding, unwrap, proportional-integral filter, presets |

## Logic

The TDC outputs are captured while the reference is high and held from its falling edge, decoded to a
phase in vernier codes, unwrapped and compared with a set point that lies on a vernier code boundary in
mid-quadrant. The fine code is F = α·e + ρ·Σe with α = 24.5 and ρ = 0.25 (1.94 MHz and 0.69 dB in the
z-domain loop with its one cycle of latency, from `bamquad/zloop.py`), applied at the next rising edge.
Band search, gain normalisation, lock detection, the sequencer's modes and the register block come
next; their ports are in place on `bamquad_ctrl`.

For d_cosim, `cosim_top` has four 32-bit input vectors and one 32-bit output vector, because the
Verilator shim handles ports of up to 32 bits.

| port | bits | signal |
|---|---|---|
| d_in0 | 0, 1, 2, 3 | reference clock, reset (low), preset load, divider output |
| d_in0 | 7:4, 31:8 | TDC quadrant samples I Q Ib Qb, vernier thermometer |
| d_in1 | 4:0, 10:5, 20:11, 24:21 | preset coarse, fine, integrator (four fraction bits), tail |
| d_in2 | 7:0, 15:8, 25:16 | Nq and seam offset (four fraction bits), set point (four fraction bits) |
| d_in3 | 15:0, 31:16 | proportional and integral gains, fine codes a vernier code (14 fraction bits) |
| d_out | 4:0, 10:5, 14:11 | coarse, fine and tail codes |
| d_out | 19:15, 20, 24:21 | enables (bias, core, lane, TDC, divider), lock, status |

## Building and testing

The project needs ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Yosys and OpenSTA, Python
3 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command
`signoff`. `make` netlists every xschem cell into `build/cells/` and builds the Verilator library for
d_cosim. The test command is

```
make test
```

which runs the project's pytest suite (measurement code, the z-domain loop and the logic in Icarus and
Verilator). `.ci/run` installs the Python packages, builds everything, runs `make test` and then
`signoff run` on each configuration in `signoff/`. The last line of `signoff run` is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Further targets, each at one corner (`CORNER=tt`, `ss` or `ff`):

| target | what it runs |
|---|---|
| `make bench-osc`, `make bench-tdc` | one sign-off bench at one corner |
| `make blocks` | buffer, converter, reference buffer and divider figures |
| `make loop-behavioural` | the behavioural loop through d_cosim |
| `make loop` | the transistor loop bench |
| `make logic-timing` | unplaced Yosys and OpenSTA estimate of the logic at ss and ff |

## References

"A Design of Ultra-Low-Voltage Quadrature VCO", Microelectronics & Computer, 2014 (title given in
translation), sections 2.1 and 2.3, for the class-C gate bias and the back-gate coupling network.
