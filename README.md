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

Every figure below is from the schematic (no block is drawn yet) and names the run that made it. The
sign-off configuration is `signoff/bamquad.toml`; rows not yet met or not yet built are listed in
`signoff/pending`, which CI prints.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest frequency, every bank on (GHz) | OSC_LOW_TT | OSC_LOW_SS | OSC_LOW_FF | ≤ 3.12 | osc bench |
| highest frequency, every bank off (GHz) | OSC_HIGH_TT | OSC_HIGH_SS | OSC_HIGH_FF | ≥ 3.28 | osc bench |
| least coarse band overlap (band) | OSC_OVL_TT | OSC_OVL_SS | OSC_OVL_FF | ≥ 0.2 | osc bench |
| least fine span (coarse steps) | OSC_SPAN_TT | OSC_SPAN_SS | OSC_SPAN_FF | ≥ 1.2 | osc bench |
| fine step K_v (MHz) | OSC_KV_TT | OSC_KV_SS | OSC_KV_FF | | osc bench |
| largest voltage across a core device (V) | OSC_STRESS_TT | OSC_STRESS_SS | OSC_STRESS_FF | | osc bench |
| I-to-Q lag, started with Q leading (deg) | OSC_LEAD_TT | OSC_LEAD_SS | OSC_LEAD_FF | 90 | osc bench |
| oscillator power (mW) | OSC_MW_TT | OSC_MW_SS | OSC_MW_FF | | osc bench |
| mean vernier step (ps) | TDC_STEP_TT | TDC_STEP_SS | TDC_STEP_FF | ≤ 12 (stretch) | tdc bench |

The behavioural loop (`make loop-behavioural`) closes the same logic through d_cosim around a
behavioural oscillator, TDC and divider at tt, with K_v 0.38 MHz and a 10 ps TDC step. From a 109.5 ps
start it settles under 10 ps after 24 reference cycles and holds 2.3 ps (mean over the last 30 cycles
subtracted) or 2.6 ps (against the set point) over the last 30 of 60 cycles, in about 5 s of CPU.

The transistor loop (`make loop`, the `loop` bench of `long/loop.toml`) has every analog block on
transistors and the logic through d_cosim and Verilator. LOOP_STATUS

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
