Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from schematic runs.

Oscillator
----------

Thin-oxide pair over its voltage limit
   At ff the thin-oxide pair reached 2.03 V drain to source, 2.19 V drain to gate and 2.31 V drain
   to body at 0.69 V of single-ended swing. The pair is now ``nfet_g5v0d10v5``, 360 um wide, in the
   same deep n-well.

Deep n-well diode leaves the matrix singular
   The kit's p-well to deep n-well diode carries a fixed series resistance of about 1 nohm, which
   left ngspice's operating point off by microamps and stopped the transient with "timestep too
   small". ``diode_pw2nd_05v5`` with ``rs_int`` set to 0.1 ohm stood in first, but its capacitance
   is about 3.5 times the true junction's (see the kit junction entry below).

``m`` dropped on fixed-width resistor wrappers
   ngspice ignored ``m`` on the kit's ``res_xhigh_po_0p35`` style wrappers. The generic
   ``res_xhigh_po`` and ``res_high_po`` with W and L are used wherever ``m`` is needed.

Both quadrature modes held
   With a coupling m under 0.25 the oscillator stayed in whichever mode it started in, even with
   28 degrees of body lag. The gate share was cut to 0.75, the body is held about 0.15 V above the
   tail by a level shift in the bias, and a 41 ohm ``xhigh_po`` resistor in each body path adds lag
   whose temperature coefficient holds it over temperature. The mode started with Q leading still
   survived at ff until the body junction was modelled at its true value (below).

Mode selection against tank Q
   In every osc bench run the surviving mode followed s = m sin(body lag): it needs about 0.09 to
   0.10 at tt and 0.12 at ff, where the network has 0.07 (m 0.234, 17 degrees). A 77 ohm body
   resistor, a deep n-well tied to the other tank's opposite phase, or a forward body bias from a
   low-Vt level shifter each selected the mode at ff, but cost so much tank Q (share 0.46 to 0.49)
   or, at ss and 125 C, so much body diode current that ss stopped oscillating with every bank on
   (0.03 to 0.04 V). The body network's loss for a given s scales with the body capacitance, so the
   0.8 share of the design review needs about five times less of it a unit of gmb. With the
   junction at its true value the lag resistor went to 294 ohm, so that the body lags by 56 degrees
   at ff and 63 at ss. Past 45 degrees the network's loss falls again, so ss, where the lag is
   largest, sits furthest past the loss peak, while ff sits nearest it, where s is largest. Every
   corner now keeps Q lagging, with s of 0.12 at ff, but the loaded Q share at mid code is 0.51 to
   0.62 (listed in the pending list).

Gate share against the mode
   A 6 pF gate coupling capacitor with a 300 um pair raised the amplitude at ss with every bank on
   to 0.35 V but cut m to 0.20 to 0.22, and tt kept the mode started with Q leading. With the
   lighter body a 4.6 pF capacitor (gate share 0.87 to 0.90) gives 0.41 V at ss with every bank on
   and still leaves s of 0.12 at ff. A gate share of 0.69 selected the mode at ff with a 100 ohm
   lag resistor but gave only 0.29 V at ss.

Band gap after a coarse carry at ss
   With the larger swing of the retuned network the osc bench read a band overlap of 0.08 and a
   fine span of 1.16 steps at ss. Coarse code 16 read 2.938 GHz 6 ns after the step from 15, where a
   separate run held at code 16 gave 2.950 GHz, because the switch nodes of the bits that the carry
   turns still pulled the frequency. The bench now waits 12 ns after a carry through four bits or
   more, which reads an overlap of 0.36 and a span of 1.56 at ss.

Amplitude at the cold crossings
   At ss_cold and ff_passives_high the osc bench read 0.149 and 0.236 V with every bank on, against
   0.4, while both quadrature modes and the band rows held. The cores drew 5.3 and 7.2 mW there
   against 13.0 at ss, because the beta multiplier's ``xhigh_po`` resistor is highest cold with
   high-resistance passives and the tail follows it. With the earlier network and junction ss_cold
   gave 0.014 V and decaying in a short run. Not fixed: the bias needs more current cold (listed).

Low edge at ff
   Every bank on gave 3.129 GHz at ff, about 0.3 % of capacitance short. The unit MIM side went
   from 1.50 to 1.53 um, giving 3.077 GHz with the bank ratios unchanged.

Kit p-well to deep n-well diode in the transient
   The kit's ``pw2dn`` diode has its series resistance fixed in the model card at 0.9 nohm, which
   ngspice divides by the area, so about 2 pohm at the core's 412 um2. Its operating point read 61 uA through a junction reverse biased by 1.08 V,
   which is rounding in the huge series conductance, and the osc bench's mode deck at tt stopped
   at 5.1 ns with "timestep too small" (schematic, at 99f1ec5). The junction is therefore a kit MIM
   of 136 fF beside each core, the ``pw2dn`` capacitance at tt for the 412 um2 and 89 um that the
   schematic assumes (111 fF of area and 26 fF of sidewall) at the body's 0.73 V, commented as an
   estimate until the extraction replaces it. The MIM follows the cap corners, so it holds 155 fF at
   ss and 118 fF at ff, where the junction has 175 fF at 0.90 V and 98 fF at 1.33 V of reverse bias.
   No diode is kept, because the body's DC path is its bias resistor and the junction only leaks.

Junction alone lost the mode at tt
   With the MIM junction and the network otherwise unchanged, the body lag fell to 16 degrees at tt
   and 12.7 at ff, and the mode started with Q leading survived at both (270 degrees), while ss with
   every bank on rose from 0.21 to 0.41 V and the low edge at ff moved to 3.128 GHz (short mode and
   every-bank-on runs of the osc bench's decks, schematic). A 294 ohm lag resistor, a 4.6 pF gate
   capacitor and an 88 fF tank trim followed (next entry).

No start-up at ss with every bank on
   The small-signal loop gain was 0.85 to 0.9. The bias now holds gm across corners (thick-oxide
   beta multiplier with an ``xhigh_po`` resistor, tail 1.31 times larger at ss), the pair is wider
   and the body is forward biased.

Coarse switch charge injection
   The switch nodes jumped 0.1 to 0.2 V on a coarse step and recovered over about 5 ns, which
   pulled the frequency by about 1 MHz. Pull-downs of 40 kohm a unit were added, and the osc bench
   waits 7 ns after each coarse step.

Bank size through a parameter
   xschem cannot put parameters on the ``.subckt`` line of a top-level netlist. A ``.param units=1``
   card inside each bank cell takes the instance's value, in ngspice and in the sign-off netlist.

Fine span too small at ss
   With five shunt units the fine span at ss was 1.21 coarse steps and the band overlap 0.177. Four
   shunt units give 1.42 steps and 0.30.

Bias does not start within the first cycles
   Enabled from the off state, the beta multiplier took 40 to 80 ns to start at tt and about
   150 ns at ff, because its start-up device is released as soon as the mirror node moves. A
   stronger start-up device left the multiplier stuck at a second operating point (vbn 0.70 V
   instead of 0.99 V), so the original sizes were kept. That second point is the one in the next
   entry, and the start-up there took up to 1.13 us at ss, -40 °C and 1.71 V. The loop bench
   presets the bias nodes to their operating point.

Bias stuck after a supply ramp when cold
   After a supply ramp at -40 °C and 1.71 V the beta multiplier stayed at its second operating
   point, with 32 to 71 nA of core tail current 40 us after the enable (bias_start bench at
   8285bf2, schematic: tt and ss with a 10 us ramp, ff in three of its four starts; sf and ss with
   low-resistance passives also stuck in runs outside sign-off). The start-up device tied pg to
   na, so the mirror diodes and the multiplier's thick-oxide diodes formed one stack across the
   supply, whose two thresholds nearly fill 1.71 V cold. The stack carried about 0.1 uA and held
   na at 0.68 to 0.73 V, under the release device's threshold, so st stayed high and kept the stack
   in place. The benches had all started from an operating point or from preset bias nodes, and
   a DC operating point of the whole top level at ss, -40 °C and 1.71 V, run outside sign-off, was
   this state.
   The start-up device now pulls pg to ground. M4 then drives its current into M5, na rises to its
   working level of about 1 V and the release device lets go. The bias_start bench starts at every
   crossing of supply and temperature at tt, ss and ff, and so do runs outside sign-off at sf, fs
   and ss and ff with either passive corner. vbn is within 90 % of its final value 11 to 26 ns after
   en_bias, well inside the sequencer's 1 us bias wait, the tail currents are those of before, and
   an operating point of the bias and tail DAC at ss, -40 °C and 1.71 V is the working one. A
   low-Vt release device also started every case, but it lets go of the stack at a smaller current,
   and vbn then took up to 4.2 us cold.

Core switch cost the ss amplitude
   The tail DAC's standby switches in series with the tail's drains were first 100 um wide, which
   dropped 52 mV at tt. The osc bench at ss (861bba7) then read 0.3996 V with every bank on, against
   0.413 V before the switch, and the cores drew 12.77 mW against 13.02. The switches are now 400 um
   wide.

Restart from standby held up by the gate bias
   With the tail switched off for standby (the tail DAC's series switches), the oscillator started from
   the standby operating point with a kick of the tank's thermal level reaches its amplitude within 10
   ns at tt and 30 ns at ss and -40 C, but its frequency then comes back from 17 MHz away, first with
   about 95 ns at tt and then with a slower part of about 480 ns. The osc bench's one-exponential fit
   over 200 ns reads a quarter of a fine step after 456 ns at tt (861bba7, 100 um switches), 571 ns at
   ss and 389 ns at ff (d012458), and misses the slower part: in a 1.5 us run of the restart deck at
   tt the frequency comes within a quarter of a fine step only after the 80-edge wake wait. The
   restart deck alone gave 0.58 to 0.65 us at ss_cold for K_v of 0.30 to 0.42 MHz a code (06cb3ac,
   outside the bench). In standby the tail node floats up to 1.36 V, where the cores stop conducting.
   At the wake it falls by 0.9 V within a nanosecond and pulls vb and the cores' gates down by about 40
   mV through the pairs' gate-source capacitance, and the gate bias then recovers through Rb and the
   beta multiplier's vb output. The wake wait's placeholder of 200 ns was therefore too short, and it
   is now 80 edges. With it the logic cases' standby relock takes up to 190 edges of the 200 that 2 us
   allow, and with 70 edges one case took 202, so the relock sits near its limit either way. Not fixed:
   a tail node held near its running level in standby, or a stiffer vb, would shorten the restart and
   the relock.

TDC
---

Stop flops deciding apart from the quadrant samplers
   Flops clocked by the phases with the reference as data decide on their own, so wherever they and
   the quadrant samplers disagree the result is a full quadrant wrong. The stop is now the boundary
   that ends the quadrant the sampler itself decided, selected after a 15-inverter delay, and the
   start passes through an identical gate and latch.

StrongARM sampler on 3.2 GHz phases
   Its input pair stays in the regeneration path, so decisions took 100 to 400 ps over about 10 ps
   of input. The quadrant samplers are double-tail sense amplifiers with a threshold filter.

Double-tail first stage bottomed out
   It discharged before the latch was enabled and gave false decisions about 20 ps past a seam. The
   tail is 2 um, the pair 1 um and the latch-enable inverter faster.

Arbiter thresholds a stage apart
   Arbiters comparing rails one inverter apart, or a rail against a 0.9 V reference, gave
   alternating bubbles or all ones. Each arbiter compares consecutive nodes of the same rail.

Stop latch could not be set
   A NAND set-reset latch with the kit's weak PMOS missed 78 ps pulses. A dynamic latch with NMOS
   pull-downs is used, with its keeper cut during precharge because at ff cold the keeper beat the
   precharge and left the node at 0.56 V.

Short pulses lost in long-channel chains
   78 ps pulses did not survive inverters at L = 0.3 um, and a seven-stage window chain did not
   recover within the reference low time at ss. Minimum-length inverters carry the pulses and the
   window chain has five stages.

Vernier range at ff
   The step spreads 2.1 times between ss and ff, from transistor loading, so 16 codes could not
   cover a quadrant plus the sampler overlap at ff. The vernier has 24 codes.

Late sampler decision at tt
   With a 13-inverter delay one read in 209 got no stop because the sampler decided too late. The
   delay has 15 inverters.

Dither delay short at ss on the bench's fit
   With pmos-only loads the seven dither units gave 1.08, 1.19 and 1.00 vernier steps at tt, ss and
   ff read at the TDC's delayed reference, while the bench's ramp fit read 0.96, 0.71 and 0.98: the
   pmos share moves with threshold, and the vernier's paired codes bias the fit. Each unit is now a
   pmos and an nmos load with opposite corner trends (direct 1.35, 1.19, 1.26; fit 1.15, 0.93,
   1.38), and the bench prints the direct figure beside the fit. The fit at ss is still listed.

Phase window saved no CPU
   Phases gated from the reference edge until the stop latch fires worked at tt and ff, but the ss
   step fit read 12.93 ps, the gated, ungated and disabled TDC decks took the same time points with
   1.4 % fewer iterations gated, and the TDC drew 0.67 mW against 0.52. It was taken out.

Converter window as a cut of the TDC ramps
   Enabling the two converters only in a window before each reference edge does not make a ramp
   cheaper, because the window cannot open and close between edges 3.44 ns apart and needs the
   10 ns reference. Twelve reads (14 edges) at tt took 176 s of CPU on the continuous drive at
   3.44 ns (12.6 s an edge), 431 s on the continuous drive at 10 ns (30.8 s) and 277 s windowed at
   10 ns (19.8 s), so the window saves 36 % at its own reference but a windowed read still costs
   1.6 times a read of the packed continuous ramp (schematic, the calibration ramp's decks at
   5b1cfda with the calibration's walk, the continuous one at 10 ns with its reference and dither
   times moved, run side by side outside sign-off on a shared machine). Not adopted: the ramps keep
   the continuous drive, and only the loop's calibration runs windowed, to see the settling run's
   drive.

Bench reference overran the measurement at ss
   At 99f1ec5 the tdc bench at ss read monotonic 0 with 4 outliers, 1 illegal quadrant, 4 undecided
   reads and 7 ties in 51 samples (step fit 8.52 ps), as in CI. Its reference ran at 1.88 ns with
   1.3 ns high, while at ss the start leaves the latch 1.26 ns after the edge and the last arbiter
   decides about 2.4 ns after it. The reset of the falling half ran down both lines behind the
   measurement, and the bits were read after the next rising edge. Runs on the same ramp at ss with
   the reference at 12 oscillator periods and 2.8 ns high, and at 32 periods and 5 ns high as on
   the chip, gave no illegal quadrant, undecided read or outlier, and within each quadrant the code
   no longer fell as the interval grew. The bench reference is now 11 oscillator periods plus the
   walk with 2.8 ns high, and the bits are read at the falling edge, where the logic captures them.

Arbiter stalled when its inputs swapped
   Reads 0.9 ps apart at ss showed the arbiter at the code boundary holding one output node at
   0.77 V and the other at 1.3 to 1.6 V for over a nanosecond, while its output latch drifted. The
   two start nodes it compares move in opposite directions, so when the start arrived just after
   the stop, the input device of the side that had begun to discharge turned off and left that
   side no path to finish. In the 5 ns high run the outputs still changed 6.1 ns after the edge,
   past the logic's capture, and reads taken at 2.75, 4.95 and 9.5 ns differed, so a read depended
   on the one before it. An always-on minimum nmos now joins the drains of the input pair, as in
   the usual sense-amplifier flip-flop, so a decision once started completes. At ss the bench then
   read no tie and settled by 2.38 ns.

Reads out of order on the delayed reference
   With the interval taken at the dither delay's output, two ss reads 0.25 ps apart from different
   dither codes came out one code in the wrong order, because that node's edge changes shape with
   the dither code and its mid-rail crossing is not where the tdc's gates switch. The interval is
   now taken at the sampler clock, after those gates.

One-code fall between dither codes at ss
   At 792b879, with 1.85 um dither units, the ss bench read monotonic 0: a read with dither code 7
   read one code more than a read with code 0 taken 2.3 ps earlier at the sampler clock, inside
   quadrant 3. The bench's fitted dither delay there is 10 % above the one read at the delayed
   reference, so the tdc sees the codes' delay a little differently from its own clock. Not fixed.

Coarser time step in the tdc bench
   A 12.5 ps step limit took 57 % of the bench's CPU at ss but moved the phase edges at the tdc by
   up to 1.4 ps and 13 of 92 reads by one code against the 6.25 ps limit that the loop decks keep.
   It was not adopted.

Dither delay blind to the passive corners
   The vernier step follows the start lines' poly resistors (4.49 ps at ss_passives_low against 7.73
   at ss, 7.38 at ff_passives_high against 4.63 at ff), while the 1.85 um pmos units of ref_dtc
   loaded an inverter alone. Seven units read 2.70 and 0.66 steps at the delayed reference at the two
   crossings (a1c2016) and 1.57 at ss (fec6c1f). The dither delay now drives the start lines' kit
   resistor from an inverter of 13.44/6.72 um and loads its far node with nmos gate units, whose
   source and drain sit on the inverted code bit. At 1742ad5 seven units read 1.16, 1.05 and 1.36
   steps at tt, ss and ff at the delayed reference (1.17, 1.09 and 1.42 on the fit) and 1.38 and
   1.07 at ss_passives_low and ff_passives_high (1.52 and 1.11 on the fit), and ss reads monotonic 1.

Copied start stage as the dither delay
   A copy of the vernier start stage (the 1.68/0.84 um inverter and the kit resistor) with 0.84 um
   pmos units on the resistor's far node read seven units at 13.3 ps at ss_passives_low and 14.2 ps
   at ss (make dither-track, schematic), 2.95 and 1.83 bench steps. At ss hot the inverter's
   resistance outweighs the resistor's, so delta hardly moved with the passive corner. With an
   inverter eight times as wide the pmos units still read 9.4 ps at ss against 6.2 ps at
   ff_passives_high, at equal resistance, because their inverted charge follows the threshold.
   nmos units stay inverted over the whole timed swing and read 7.9 and 8.0 ps there. The
   resistor spreads 1.32 times between its corners where the step spreads 1.72 times, and a larger
   inverter (20/10 um) did not move the spread of seven units beyond 1.26 times, so the figures
   still lean to the top of the range where the passives are low, and the fit at ss_passives_low
   reads 1.52. That spread is not mended.

Vernier chain with the start ahead read the step low
   The first make dither-track chain launched the start ahead of the stop and read its mean step 26
   to 37 % under the tdc bench's fit. In the tdc the stop leads the start by up to 190 ps, and an
   arbiter clocked before the start arrives loads the start line. The chain now runs 24 stages with
   the stop 40 ps behind at launch, so that it ends about 100 ps ahead as over the bench's codes,
   and reads 2 to 13 % under the bench (tt, ss, ff and the two passive crossings).

Falls between dither codes at ff_passives_high
   With the nmos dither units the bench at ff_passives_high read monotonic 0 (1742ad5, schematic):
   two one-code falls between reads of different dither codes that lie 0.4 and 0.7 ps apart at the
   sampler clock, as at ss with the pmos units. The fit reads seven units 4 % above the delayed
   reference there. ss_passives_low keeps a one-code fall at the top of quadrant 2 between reads of
   one dither code, which the pmos units showed as a two-code fall. Not fixed.

Quadrant record lockout left closed by the last record
   The first quadrant record closed one shared lockout node from the set records and reopened it in
   the clear pulse. The old record only released the node once its own set node had been cleared,
   about 75 ps into the 140 ps pulse at tt, so the node reached 0.15 V and the next read set no
   record (standalone deck of the cell, schematic). A second gate 78 ps after the first also left
   both set nodes half way, since the lockout closed only about 110 ps after the first pulse. Each
   record now has a lockout node of its own, closed at once by the other gates' pulses and held by
   the other set records.

Clear pulse of one inverter left the record set
   With one inverter setting the clear pulse and the lockout nodes precharged in it, clrb fell for
   about 50 ps at tt without reaching the rail, so a set record stayed set, and at ss and ff the
   lockout nodes stayed low and no record set at all. The lockout nodes now precharge while the
   sampler clock is low, through a hold path cut in that time, and the pulse takes three minimum
   inverters (125 to 215 ps over the corners). That ends it over 250 ps before the first gate can
   fire, since the stop gates' delayed edges rise 390 to 580 ps after the sampler clock (tdc bench
   deck, schematic).

Quadrant record too slow for the gate pulse at ss
   At ss the record's set nodes fell only to 0.7 V within the stop gate's pulse of about 105 ps and
   then recovered, so every read of the tdc bench at ss held no gate (82 illegal quadrants at
   60147ca, schematic) while the stop itself was set. The gate pulses also drove 3.5 um of record
   gates beside the stop pull-down. Each gate pulse now passes a light inverter pair (1.26 um on the
   pulse) that restores it to the rail, the set and lockout devices are 2 um, and the record's own
   inverters are minimum, so the set nodes reach 0 V at ss (tdc bench deck, schematic).

Quadrant record bench at ss and ff with reads across the seams
   With the record and the seam ramp (tdc bench, schematic) ss read monotonic 0 at 69d6417: a
   two-code fall inside quadrant 1 between ramp reads of one dither code (counts 3, 1, 3 at 97.8,
   102.4 and 106.3 ps) and a seam fall of 5.19 codes from one seam read that counted 5 where its
   neighbours counted 0 (gate margin 113 ps, the least). ff read monotonic 0 at 46856da on a seam
   fall of 1.56 codes, a widest ramp spacing of 1.05 steps and a seam spacing of 0.258 steps. Every
   read held exactly one gate at both corners. Not fixed.

Settling deck stopped with the quadrant record
   make loop-smoke CORNER=tt at 46856da: the settling deck stopped at 11.5 ns on "timestep too
   small" at the TDC converter's node xpath.xcmosi.dp, where the window closes, while the same deck
   with the earlier stop latch ran through and the whole deck ran its two cycles. Not fixed, so
   the record, its one-hot decode and its seam ramp stay out of the design (merged as notes at
   the attempt's commits), and the TDC keeps its stop latch and the samplers' quadrant.

Buffers and divider
-------------------

Lane converter over its budget
   A 50 ps rise at ss and cold (1.71 V) into four inv_4 inputs and 200 fF needs an output pmos of at
   least 60 um; its gate charge and the lane load's own 5.09 mW already make 8.0 mW a converter at
   tt before any predriver. Resized drivers, a lighter input stage, a low-Vt predriver and a scaled
   chain gave 8.8 to 10.7 mW but rose in 50 to 61 ps at ss and cold. Not fixed; the converter takes
   11.3 mW and the power row is listed.

Light converter ahead of the TDC
   cml2cmos_lite ahead of the TDC takes about 3 mW for both instead of 12.8 and held tt, but moved
   the ss step from 8.64 to 10.65 ps, because the ss readings depend on where the phases fall
   against the reference. Not adopted.

CML load resistor ten times too large
   The first load was ``res_high_po_0p35`` at L = 5.2 um, 5.7 kohm rather than 600 ohm, and the tail
   went into triode. ``res_high_po_1p41`` at L = 2.4 um gives 830 ohm.

CML gate bias without headroom and gate stress
   At 1.05 V of gate bias the tail had no headroom, and a coupling capacitor far larger than the gate
   let the gate peak at 2.09 V. The gate bias is 1.25 V, the pair 10 um and the coupling 14 fF (gate
   peak 1.81 V).

CML-to-CMOS duty cycle
   AC-coupled self-biased inverters gave 41.8 % duty at ss, because the coupling centres the mean of
   the CML waveform and its rise and fall differ. A differential pair now decides on the crossing,
   followed by low-Vt self-biased stages, since a regular-Vt inverter at its trip point had no gain
   at ss cold. A duty loop around the stages oscillated as a three-inverter ring and was removed, as
   was a weak cross-coupled pair that latched at ss.

Converters without a clock at ss cold
   At ss, -40 C and 1.71 V the lane and TDC converters gave no edge from the oscillator itself
   (tank 0.21 V at tail code 8), where the block benches drive them from ideal tanks of 2 V. The
   first stage's standard-Vt pmos mirror dropped 1.16 V, leaving its input pair 0.07 V from drain
   to source, in triode. The mirror is now low-Vt, 6/0.35 um, which leaves 0.32 V across the pair;
   the converters bench reads full-swing clocks at every crossing at tt, ss and ff. A deck of one
   buffer and converter from an ideal tank at ss cold still gives 0.14 to 1.67 V at 0.14 V of tank,
   and loses the clock at 0.10 V. The converter is 19 ps slower at tt (254 ps, make blocks). An 8 um
   mirror worked as well, 24 ps slower, but the tdc bench then read monotonic 0 at tt on one read
   two codes off next to the seam from quadrant 0 to 1, where 6 and 7 um read 1: the TDC's reads
   near a seam move with the delay of its phases. A 12 um mirror put the lane duty error at ss,
   125 C, 1.71 V at 3.19 %; a wider pair or a shorter tail resistor gained little.

Divider would not divide at ss
   Clocking the CML tails through coupling capacitors left 0.07 V of clock at the tail gates with a
   weak tank. Stacked clock pairs biased at 1.2 V, 35 fF of coupling and 3.4 kohm loads divide at
   every corner and at the crossings.

Balanced divider in a noiseless run
   A symmetric CML latch started balanced and stayed so. The divider bench sets a start state on the
   master latch.

Logic
-----

Nq from the search windows
   Counted over the band search's binary-search windows, Nq came out 4 to 26 % off: fast sweeps
   alias and near-still phases pile on a few codes. tdc_norm counts only samples that land on a new
   code, over four TDC windows near 3.2 GHz with the dither held off (within 1.6 %).

Hop on the loop's critical path
   Gating the coarse hop by the filter update put the preset input and the state decode ahead of
   the sum trees, and the step's negation added a 28-bit carry chain (ss 4.56 ns short). The shift
   row now comes from registers only, the step and its negative held, and the update gates only
   the registers.

Divider overflow on the operand path
   The calibration divider's overflow check sat on the operand path (full cycle 2.14 ns short at
   ss). It is checked from the registered operands the edge after start, and the barrel shifters
   gave way to a fixed divisor place and a shift-and-add multiplier.

TDC window meter on the decode path
   The band search's TDC window meter sat behind the decode, and the sample path at ss was 1.51 ns
   short in the unplaced estimate. The sample is now registered before the meter.

Nq needed before it was measured
   The band search's window phases needed Nq, which tdc_norm measures only after those windows. The
   meter counts quadrant turns and code differences apart, and the phase (turns times Nq plus
   codes) is formed afterwards.

Wider unwrap offset lengthened its path
   Widening Nq to nine bits first saturated the unwrap offset at 14 bits, which lengthened the
   unwrap path; bounds worked out at Nq 511 sixteenths show 13 bits are enough, and the sums went
   back to their earlier sizes.

Corner tanks in the logic bench
   A straight line in 1/f^2 through both band edges made the bands 40 % too wide near 3.2 GHz and
   the ss cases railed; the band step now comes from the least fine span. The logic's own error
   cannot show 10 ps at ss (9.69 ps codes), so the cases judge the oscillator's phase.

Verilator library named wrongly
   ngspice's vlnggen names its library after the first ``.v`` file and skips ``.sv`` files, so it
   wrote ``.so``. A ``.v`` copy of ``cosim_top`` is passed first.

Ports wider than 32 bits read as zero
   d_cosim's Verilator shim sets bits with an ``int`` shift, so a 40-bit port read all zeros. The
   cosimulated top has four 32-bit input vectors and one output vector, and the build checks the
   port order that vlnggen gives.

Behavioural track and hold leaked
   The two stages of the behavioural TDC's track and hold had overlapping gates, so samples read
   about 120 ps late. Their gate levels no longer overlap.

Signed ports unreadable in OpenSTA
   OpenSTA failed to read ``input signed`` ports from the Yosys netlist. Every port is unsigned and
   cast inside.

Half-cycle path too long
   The first datapath captured the TDC on the falling reference edge and applied the fine code at
   the next rising edge. The unplaced estimate at ss_100C_1v60 missed by 3.55 ns on the sample
   path. The filter now takes two cycles from TDC edge to fine code, with alpha 20.5 and rho 0.35.

Gain products from settings tables made timing worse
   Precomputing the gain products into tables and first-stage registers put the offset product's
   adder after the late step decision, and the clamp decision gated the final sum. At ss the
   sample path missed by 3.7 ns and the full cycle by 4.9 ns, at 96,000 um2. The change was
   reverted.

LMS update at the end of the filter path
   The sign-sign update of the dither gain sat behind the filter sum and missed by 4.0 ns at ss.
   Its decision is registered, so the gain moves one edge later.

Settings wait unknown without a reset
   In Icarus with no reset the settings' settle counter stayed unknown and the loop never started.
   Every preset edge now loads the settings and restarts the wait.

Adders mapped as ripple chains, and a shared adder
   Synthesis mapped adders for area because it cannot see their late inputs, and merged the
   unwrap candidates into one adder behind a multiplexer. The adders sit in modules kept as
   hierarchy and the candidates are chosen by AND-OR selects.

Loop
----

Loop chain slowed by the benches beside it in CI
   A clean clone's ``.ci/run`` at b67e404 started every bench at once, each with two to four ngspice
   runs of its own, so about 20 runs shared 8 cores. The loop bench's calibration in three pieces,
   6.0 min of wall time at tt beside other designers' runs, took 21 min, and its settling run advanced
   13 to 23 ns of simulated time a minute, so the whole run was on course for about 110 min. The osc,
   tdc, model and power benches then lowered their own priority to niceness 10, so that the loop's
   chain would take the cores first (c7cf6e6). CI at 1b7289e failed on it after 103.3 min of wall
   time and 495.5 min of CPU on 8 cores: the power bench, at a tenth of the loop's share, ran out of
   its 20 minutes, and the logic bench, a single Icarus run of about 2.6 min on a quiet machine, ran
   out of its 5 among about 20 ngspice runs. Every bench now runs at its own priority again, and the
   benches that wait on one long run split it where the runs are independent: the logic bench deals
   its cases into four Icarus runs side by side (65 s of wall time with other runs on the machine),
   the power bench runs its two analog decks and the logic's estimate side by side, and the model
   bench starts its band and isf runs, which need the tank alone, beside its tdc calibration.

Runs side by side read an empty start-up file
   Every ngspice run rewrote the folder's start-up file just before it started, so a run that
   started while a thread beside it truncated the file read it empty and ran without
   ``ngbehavior=hsa``, which changed how the kit's models were read. The model bench at tt moved on
   it between two runs of the same deck (tank misfit 0.34 against 4.09 MHz, peaking 1.69 against 1.80
   dB), and in the clean clone's CI run at b67e404 five runs had no compatibility mode: the model
   bench's edges run and first calibration piece at ss, the loop bench's second calibration piece at
   ss and ff and its coarse probe at ss. Those are the pieces whose seam reads had been put down to
   ngspice's time points following a deck's stop time, and the ss loop started from that calibration.
   The file is now written whole under another name and renamed into place, and a test reads it
   while threads rewrite it. Every run's log names its compatibility mode (``Compatibility modes
   selected: hs a``).

Unsettled hold window
   With alpha 22 and rho 0.48 a 110 ps phase step took about 77 reference cycles to settle under
   10 ps, so a 60-cycle run ended with 10.9 ps of error while the error less its mean read 2.7 ps.
   The gains moved to alpha 24.5 and rho 0.25 (1.94 MHz, 0.69 dB), which settle the same step in
   about 20 cycles.

Kit models load without their compatibility mode
   Runs outside sign-off with the corner header but without ``set ngbehavior=hsa`` did not finish.
   The project's ngspice runner writes that line into each run folder's start-up file.

Transistor loop too slow
   The whole transistor deck holds about 1,900 devices, of which the TDC holds about 1,030 (24
   vernier stages). With the step held at 6.25 ps (50 steps an oscillator cycle) every device is
   evaluated at every time point, so the CPU follows the device count. Measured at tt over 12 ns
   with KLU: 8.0 s of CPU a simulated nanosecond for the whole deck, 3.7 without the TDC, 2.6
   without the TDC and the lanes, and 1.1 for the oscillator with its bias and code drivers alone.
   Holding the TDC's phases still cut the whole deck only to 6.8 s, so gating the phases to a window
   saves power but little CPU. The loop bench runs the settling run with a behavioural oscillator
   and divider and ten cycles on transistors alone.

Device bypass froze the oscillator's start
   ngspice evaluates every device at every time point unless its bypass option is set, which keeps a
   device's last currents while its terminals move less than the tolerances. With bypass the TDC
   bench at tt took 200 s of CPU instead of 291 s with the same step, Nq and seam, but the model
   bench's oscillator probe at ss stayed at 0.4 mV for 24 ns after its kick, where without bypass it
   reached 0.39 V: the pair's currents did not follow the tank's first millivolts. Bypass is kept to
   the TDC bench and the loop's settling run, whose oscillator is behavioural, and a test keeps it
   out of every deck with a transistor tank.

Lighter arbiter saved little
   A 9-transistor arbiter (the sense amplifier without its pair-drain precharge and NAND latch, with
   a resistor across the pair's drains) had no measurable dead band and no memory of its last
   decision, where saff's threshold moved 6 to 13 ps with it. In the TDC it cut the deck's CPU by
   only 7 to 18 %, moved the shared threshold by about 2 codes and the step at tt from 6.56 to
   5.9 ps, and its outputs precharge when the stop rails fall, which the tdc bench's timing does not
   allow. It was not adopted.

Phase step leaves a slow tail
   With alpha 20.5 and rho 0.35 the slowest closed-loop pole has a time constant of 42 cycles. A
   pure phase step of 110 ps overshoots to about 14 % and decays with that pole, so the logic's mean
   error stays over 3 ps and the behavioural loop met the stop rule only at cycle 141. At the
   transistor path's cost that is over an hour of CPU. The loop bench presets the integrator off its
   lock value by the amount that leaves the slow pole almost unexcited in the linear loop (about
   1 to 2 codes against a 100 to 150 ps start), which meets the stop rule near cycle 70.

Calibration read Nq high
   The calibration ramp fitted the delay on the vernier count and dropped each quadrant's end
   codes, leaving 2 to 3 reads a quadrant. The count carries the vernier's uneven codes, and errors
   in the variable fitted on flatten the slope, so the step read small and Nq high (13.1 and 12.8
   codes at tt). The count is now fitted on the simulated delay and the dither code over every
   unclipped read: 11.375 at tt.

Calibration ramp too short
   After the dither delay's resizing, the 22-cycle calibration ramp (four or five reads a
   quadrant) read Nq 10.44, 5.81 and 15.56 at tt, ss and ff, where the same fit on the tdc bench's
   54-cycle ramp reads 11.44, 7.56 and 16.13, and its ss step (10.36 ps) agrees with the bench's
   characteristic (10.24). The model bench's ss jitter read 2.38 ps on the short ramp. The
   calibration now runs the bench's ramp; with it the ss jitter estimate is 3.10 ps, because 7
   delta is 0.85 steps there and the dither no longer linearises the TDC (listed).

Short transistor run off its code
   The oscillator probe's code left the whole deck 5.9 MHz slow (11 fine codes) at the end of its
   presets, so the phase moved 35 ps before the logic acted. The short run now takes its fine code
   and integrator from a whole-deck run of its presets.

Preset bias collapses at the start
   The logic's enables come out of d_cosim one delay after t=0, and in that time the bias preset by
   .ic collapsed (vb 1.41 to 0.48 V) and took about 100 ns to recover, so the whole deck's
   frequency rose through the short run. The enables now leave the logic's d_cosim wrapper
   inverted and the decks' enable bridges invert them back, so d_cosim's reset value reads as
   enabled and the operating point holds the preset bias. The short run's presets went from 8
   reference cycles to 5.

Behavioural oscillator's phase at the operating point
   With the core enable high at the operating point, the behavioural oscillator's deviation
   current charged its integrator through the 1 Tohm leak to 2.6e11 V, a phase of that many cycles.
   The sine then moved in steps of about 0.1 ps, and ngspice spent most of a reference cycle at
   0.1 to 0.4 ps steps with 18 iterations a point (223 s for two preset cycles). The deviation now
   integrates from t=0 only, and the same deck takes 45 s.

Loop decks at a tighter trtol than their block benches
   Any XSPICE bridge makes ngspice lower trtol from 7 to 1 for the whole circuit, so the settling
   run took about 270 time points a simulated ns where the tdc bench's TDC takes 165, and read the
   TDC under a tighter step control than the run that calibrated it. The loop decks now keep 7
   (set xtrtol=7), which cut a 60 ns settling deck from 126 to 85 s.

Settling run longer than needed
   It ran a fixed 96 cycles. The phase-domain model now picks the integrator preset and the length
   (its stop cycle, 66, plus 8), and the transistor run met the stop rule at cycle 66.

Divider input stage on a behavioural oscillator
   In the settling run the divider's CML input stage on the I buffer, driven through the buffer by
   the behavioural oscillator, stopped ngspice at 0.64 ns with a time step too small. The stage is
   replaced by its input capacitance estimate, since the divider is behavioural in that run.

Cold lock at ss held up by a limit cycle
   At ss the model bench's cold lock read 53.1 us, although the logic's sequence and its timing were
   the same as at tt and the error first fell under 10 ps at 30.96 us. The dither delay's seven units
   read 0.85 vernier steps in the calibration there, so the dither did not linearise the TDC and the
   noiseless loop limit-cycled at 3.7 ps rms and 11.1 ps peak, crossing 10 ps until 53.05 us; the
   same limit cycle made the 3.10 ps ss jitter estimate. The nmos unit loads of ref_dtc slow at ss
   only 1.23 times tt, against the vernier step's 1.63. The units are now pmos alone (2.3 um), whose
   delay grows 1.57 times: cold lock 31.5 us and jitter 1.62 ps at ss.

Settling runs off the set point by one TDC code
   The loop bench's settling runs at tt (359470e) and ff (b1e5427) came down from their starts as
   the model planned, then sat one TDC code off the set point while the oscillator wandered by a few
   ps, so the logic's mean error stayed over 3 ps and the stop rule was missed within 77 and 91
   cycles. The top held the dither code at 0, so nothing linearised the TDC in the loop. The top now
   carries the logic's dither code through kit buffers to ref_dtc, every loop deck bridges it, the
   loop bench presets g_d from its own calibration, and a deck test fails where a dither input of
   ref_dtc is tied or floating.

Breakpoints cut the time step to a tenth
   The settling run was to hold its 6.25 ps step only in a window around each reference edge, with
   breakpoints every 6.25 ps there from a source. ngspice cuts the step to a tenth of the gap after
   every breakpoint, so an ngspice test deck outside the project (an RC driven at 3.2 GHz) with such
   points over 3 ns of every 10 ns took 6,786 time points
   where the step held at 6.25 ps throughout took 4,805. The window now holds the step through a
   32 GHz sine on a node of its own, whose truncation error keeps the step at 5.1 ps (5.8 ps at
   most) while the window is open: 2,135 points in the same test deck.

Converters slow out of their enable
   The TDC's two converters, disabled outside the window, toggled once and then stood still for
   about 1.1 ns after their enable rose, while their coupling capacitors recharged (tt, schematic,
   the tdc deck under the windowed drive, run outside sign-off at cec69af). The window opens 2 ns before the reference input's edge.

Window closed before the ss stop
   With the window closing 1.5 ns after the reference input's edge, it fell 1.2 ns after the
   buffered reference, while the stop latch fires 1.29 to 1.34 ns after it at ss (1.0 ns at tt).
   The window now closes 2.0 ns after the edge, and the step hold lasts 2.8 ns, until the vernier's
   outputs have settled: ending the hold at 2.0 ns moved the calibration's seam by 0.44 code at tt
   (schematic, calibrations run outside sign-off with the decks of cec69af).

Windowed calibration reads Nq high and costs three times
   At tt the calibration under the windowed drive read Nq 11.3125 and seam -4.125 codes, where the
   bench's continuous drive read 11.0 and -4.0625, which misses the tenth of a code asked of the
   windowed drive on Nq. With the step held at 6.25 ps outside the window as well it read 11.25 and
   -4.1875, so the lifted step moves neither by more than a sixteenth; the difference lies in the
   drive or in the reference period, 32 oscillator cycles against 6. Its 54 reads took 902 s of CPU
   against 270 s, since each window holds the step over 4.8 ns where the continuous ramp reads every
   1.9 ns (schematic, tdc.calibrate at tt run outside sign-off with the decks of cec69af). Not
   fixed: the loop bench presets the logic from the windowed calibration.

Dummy divider clocked in bursts
   Under the windowed drive the settling run at tt stopped at 300 ns with a time step too small in
   the q side's dummy divider, whose clock the q buffer now gives only inside the window (loop
   bench at 8758969). The settling deck keeps that divider disabled, with its gates still on the q
   buffer, as it already replaces the i side's divider input by its capacitance.

Whole deck from the oscillator bench's tank
   One whole-deck run was to start from the probe run's settled tank with one preset cycle. The
   whole deck started with uic from the last point of the oscillator bench's deck at its code (the
   nodes of the oscillator, bias, tail dac, the four tank buffers and the bank drivers, and the four
   coil currents; ngspice cannot set a device's internal body nodes, and the rest of the chip starts
   at 0 V) lost its amplitude from 0.42 V to 0.05 V within 60 ns and came back to 0.15 V by 100 ns,
   and the divider counted 10 to 31 a period (loop bench, tt, 8758969). The oscillator bench's own
   deck restarted the same way held 0.42 to 0.38 V over 15 ns, and that deck settles within 10 ns
   of its kicks at 0.46 V, where the whole deck from its kicks reaches only 0.35 V after 35 ns.
   Not fixed: the ten cycles start again from a run of their five preset cycles from the kicks,
   which costs a second whole-deck run.

Dithered settling runs slower than the model
   With the dither in the loop, the windowed settling runs at tt and ff (loop bench at e27c318,
   schematic) came down from 125 ps as the model planned for about 20 cycles, but reached the set
   point only near cycle 45 at tt and 40 at ff, where the model's window ended at cycle 65 and 73,
   and then still drifted: at tt the last 30 cycles held 6.1 ps about their mean with halves 4.2 ps
   apart and the logic's mean at -4.5 ps; at ff the logic's error overshot to +3 to +11 ps, mean
   +5.7 ps. The runs end SETTLE_MARGIN cycles after the model's stop cycle, so neither reached the
   stop rule. A replay of the logic's Python copy on the tt run's TDC reads shows its own error at
   -0.9 to -1.4 codes at the end and g_d moved by LMS from 0.156 to 0.180 codes. Not fixed: the
   model holds the calibration's delta, and the TDC under the windowed drive reads Nq 0.31 code
   over the continuous ramp, so the model's gain and the run's differ.

Whole deck to the stop rule slipped cycles
   make loop-whole at tt (f50b508, schematic) started 119 ps from its set point, and the whole
   deck's oscillator, still settling from its kicks, moved the phase on by about 35 ps during the
   logic's wait, past half a cycle: the logic's error wrapped from +153 to -134 ps at cycle 8, the
   loop pulled toward the next cycle, and the phase then slipped a cycle about every 35 cycles
   while the fine code crept from 35 to 45, so the stop rule was not met within 74 cycles. It took
   97.9 min of CPU (whole deck 5169 s at 6.6 s/ns). Not fixed: a start nearer 100 ps, on the side
   that the drift shortens, would stay inside half a cycle.

Whole deck's standby exit without a reset
   make loop-whole at tt (06cb3ac, schematic) ran the whole deck as a standby exit with the wake wait
   at 60 edges, but its logic waited about one edge. Verilator's registers power up at zero and out of
   reset, and the deck never reset the logic, so the register block held a wake wait of 0 where the
   logic's Python copy, which starts from a reset, held 60; the bench stopped when the copy's fine code
   (43) left the run's (40) at the first planned loop edge. Replayed with a wake wait of 0, the copy
   gives the run's fine code at every edge. The deck's tank also grew from the operating point during
   the first preset edges, so standby lasted one reference cycle after a run. The loop therefore took
   its first sample one or two reference cycles after the enables rose, while the restart drift was
   still a few MHz: the phase error went from 184 to 239 ps, then fell without a slip to 53 ps at the
   run's end (about 73 loop cycles), the fine code from 43 to 38 and back to 41, and the divider
   counted 32 in every period. It took 116 min of CPU (whole deck 6195 s, 7.8 s a simulated ns). The
   standby deck now pulses rst_n low for 100 ps after the first edge, runs its presets after the
   reset's release and holds standby for five edges, and the copy follows the same edges. On a deck of
   the logic alone (the logic's enable and code bridges into resistors, tt) the enables then fall for
   those five edges, the logic waits 80 edges and its fine code first moves after the planned edge; the
   pulse also drops the bias enable for about 90 ps, since a preset needs rst_n high. Not yet run on
   the whole deck.

Whole deck's standby exit ended by the machine's memory
   make loop-whole at tt (77932a1, schematic, 61 loop cycles after the 80-edge wake wait) ran its
   calibration and probes and then the whole deck for 2 h of its planned 2.7 h of CPU, until a clean
   clone's CI run started beside it with six pieces a calibration. The kernel ran out of memory and
   killed the whole deck with ten of the CI run's decks, so it left no figures. It has not been run
   again.

Windowed calibration stopped on repeated time points
   The first ss run of the loop bench after the TDC's new bench reference stopped after its windowed
   calibration with "time must increase": ngspice writes a breakpoint's time twice, and the window
   edges set breakpoints every cycle. The calibration drops repeated time points before it reads the
   waves, as the oscillator bench already did. The next ss run (4259ff7) read vernier count 7 in
   every one of its 52 windowed reads, so it stopped before its settling run. Not fixed: the ss
   vernier under the windowed drive and the new reference timing was not examined further.

Settling run at ss across a quadrant seam
   At ss the logic's phase jumped by a quadrant between readings near the set point while the
   oscillator drifted by 100 ps, so the loop never settled. The ss vernier reads its top codes low
   (listed as the ss TDC characteristic). Not fixed.

Windowed calibration at ss read the arbiters' power-up word
   Every read of the windowed calibration at ss gave vernier count 7 (loop bench at 4259ff7), because
   the stop latch never fired. The converters, enabled 2 ns before the reference input's edge, had
   not settled by the edge: their edges still lay 6 to 12 ps from the continuous ramp's and drifted
   with time constants of 0.5 to 0.8 ns, and the overlap of the two phases that end the sampled
   quadrant was 66 to 69 ps wide against 86 ps, too narrow to pass the stop gate's 15 inverters at
   ss. The arbiters, never clocked, kept their power-up word 100000000111100000001001, whose seven
   ones read as count 7, and the calibration counted ones without looking at the word. At tt the same
   drive left the edges 2.5 ps from the continuous ramp's at the edge, which moved the tt calibration
   (tdc deck under the windowed drive, eight reads at tt and ss, schematic, run outside sign-off at
   a1c2016). The window now opens 4 ns before the edge and closes 1.5 ns after it, and the step is
   held from 0.6 ns before to 3.0 ns after it: the phases at the TDC's pins then lie within 0.1 ps of
   the continuous ramp's at tt and 1 ps at ss, and at ss the stop latch fires within 1 ps of its time
   in the continuous ramp, 1.26 to 1.30 ns after the buffered reference. A 1.5 ns close no longer cuts
   the stop short, as it did with the converters unsettled (window closed before the ss stop, above).
   The calibration now fails on any read whose vernier word is neither a thermometer code nor one
   with its last one and first zero exchanged. On chip the converters' enable needs the same 4 ns
   lead at ss.

Step hold overshot and rejected a third of the points
   The single 32 GHz hold sine let ngspice's step grow where its third derivative passed zero: over
   eight windowed reads at tt, 259 of 6,377 held steps exceeded 6.25 ps (one of them 87 ps) and
   4,418 of 12,672 time points were rejected, against 1 of 5,038 in the continuous ramp, and each
   accepted point took 5.8 Newton iterations against 4.0. Three 32 GHz sines 120 degrees apart, on
   nodes of their own, kept every held step at 5.8 ps or less (5.4 ps on average) and cut the rejected
   points to 1,090 of 9,076, for 19 % less CPU (tdc deck at tt, schematic, run outside sign-off at
   a1c2016). At 31 GHz the held steps of the tt and ss calibrations are 6.0 ps at most and 5.5 ps on
   average (9429dea).

Windowed calibration off the continuous ramp by up to a third of a code
   With the 4 ns window the windowed calibration at tt reads Nq 12.8125 and seam -1.75 codes (12.821
   and -1.736 unrounded), where the continuous ramp reads 12.8125 and -1.625 (12.804 and -1.618), so
   Nq agrees and the seam misses the tenth of a code by 0.02; the 2 ns window, run on the same TDC,
   read 12.0 and -2.6875. At ss the windowed drive reads 9.5 and -1.3125 against 9.75 and -1.3125,
   and at ff 16.6875 and -3.0 against 16.4375 and -2.6875. At every corner the phases at the TDC's
   pins and the sampler clock agree with the continuous ramp's within 0.3 ps, so the rest lies inside
   the TDC. The time step moves the calibration: the continuous ramp at tt with the step held at
   5.5 ps by the same three sines, as in the window, reads 12.6875 and -1.75 (12.700 and -1.757). So
   does the reference. A continuous run of the ramp's first 18 reads at the window's 10 ns reference,
   low for 7.2 ns where the bench's ramp is low for 0.64 ns, reads every one of them as the windowed
   drive does at ss, where the bench's ramp differs in 8 of them, 16 of them at tt, where the bench's
   ramp differs in 5, and 16 of 19 at ff, where it differs in 6 and the windowed drive reads a code
   higher at the other three (tdc.calibrate and the tdc deck outside sign-off, schematic, 9429dea,
   and the 2 ns window at a1c2016). Not mended: the continuous ramp's short low reference moves the
   TDC's reads, so it is no exact reference for a tenth of a code.

Calibration split into pieces read otherwise at ss and ff
   The windowed calibration split into three runs side by side (edges 0 to 19, 18 to 36 and 35 to
   53, each run from the ramp's own two warm-up edges, its reference moved by whole walks) read all
   52 reads as the single run at tt, with the same Nq 12.375 and seam -2.0625, in 476 s of wall time
   against 1055 s. At ss two seam reads differed (edge 18 read quadrant 1, count 0, in place of
   quadrant 2, count 12, and edge 43 count 2 in place of 6 in quadrant 3), which moved Nq from
   10.3125 to 10.875 and the seam from -0.8125 to -0.375. At ff one read moved by a code (edge 46,
   count 12 to 13), and Nq from 17.25 to 17.3125 (schematic, tdc.calibrate outside sign-off at
   48ba6a5, on a shared machine). Edge 18 lies in the first run, whose deck differs from the single
   run's only in its stop time and in the dither points after its last edge, so a longer warm-up
   cannot mend it: its time points part from the single run's 1.3 ns into the run, before the first
   reference edge, while both decks stopped at 20 ns take the same points. As with the step hold's
   shifts, a read on a code boundary follows the time steps. Not adopted for the loop, whose
   calibration stays one run. The model bench's continuous ramp, split the same way, read every
   read as its single run at tt, ss and ff (Nq 12.6875, 10.5 and 17.4375, seams -2.4375, -1.0625
   and -1.9375) in 295, 256 and 297 s of wall time against 738, 596 and 733 s, and it keeps the
   split.

   Those runs went side by side in one folder before the start-up file was renamed into place, so
   some may have run without it, and they were not run again. With the file written whole, six
   runs (edges 0 to 10, 9 to 19, 18 to 28, 27 to 37, 36 to 45 and 44 to 53) read every read as
   three at tt under both drives and at ss and ff under the continuous one. Under the window one
   read moved by a code at ss (edge 43, quadrant 3, count 1 against 2), which moved Nq from 10.8125
   to 10.9375, and one at ff (edge 49, quadrant 2, count 8 against 9), with Nq 17.3125 unchanged.
   Reads of two runs that start at the same edge agree to a femtosecond, while the others part by up
   to 0.16 ps, so the split moves a read on a code boundary through the time points that each
   run's first edge sets. Six runs took 1620, 1423 and 2180 s of CPU under the window at tt, ss and
   ff against 1338, 1215 and 2056 s for three, and 336, 350 and 689 s of wall time against 1014, 460
   and 796 s, on a machine shared with other runs (schematic, tdc.calibrate outside sign-off at
   77932a1 with the start-up file written whole). In a clean clone's CI run at ced2eca the six
   pieces of every calibration put the machine out of memory: each run of the tdc deck holds about
   1.1 GB whatever its length, and the kernel killed ten runs 3 to 16 minutes in, failing the model
   and power benches and ending a whole-deck run beside them. Both calibrations went back to three
   pieces. With three, the next clean clone's CI run (1c92068) still came within 0.5 GB of the 24
   GB, since the runs grow to about 1.5 GB as they store their vectors, and the development machine
   was given swap during that run. The power bench's two analog runs, about 1.5 GB each, go one after
   the other again (242f094), as in the CI runs that held.

Calibration read the ramp's first edge at ff
   At ff the buffered reference of the continuous ramp crosses half the supply 0.3 ps into the run,
   as the operating point settles, so the two edges skipped before the first read were that crossing
   and edge 0, and the calibration fitted edge 1 as well, whose read follows a single edge. The reads
   now go by their edge number in the ramp, from edge 2 on, which at ff moved Nq from 17.5 to 17.4375
   and the seam from -1.875 to -1.9375 (the same single run read both ways, 48ba6a5).

Settling plan judged by the phase in place of the logic's error
   The settling run at tt (loop bench at a1c2016, schematic) missed the stop rule within 75 cycles.
   The logic's own error came down from 132 ps to zero by cycle 44 and then stayed near -1.3 codes
   (about -8 ps), while the phase held within 4.3 ps of its mean with halves 0.6 ps apart: the
   integrator had been left 0.33 code over the lock code and decayed with the slow pole. The
   phase-domain model from the same start and preset shows the same surplus (0.34 code) and the same
   error, but the plan judged the model by its phase error against the model's lock phase, which the
   model's LMS had moved (g_d from 0.18 to 0.28 codes), so it took an integrator preset of -0.56 code
   and a stop at cycle 67. The stop rule now takes the logic's own error from its Python copy replayed
   on the run's TDC reads, with the g_d that its LMS tracks (the copy gave the run's fine code at
   every one of the 76 edges), and the plan judges the model by the same error, at its worst over the
   neighbouring presets and over starts 1.25 vernier steps either side, since the TDC read this start
   7 ps (1.1 steps) short across two quadrant seams. From the same start the plan then takes -1.0 code
   and 94 cycles.

Dither code changed inside the TDC's reference edge
   The tt settling run with the new plan (the settling run alone at b2747f5 from the calibration and
   probes of the a1c2016 run, run outside sign-off) reached the set point by cycle 50 but missed the
   stop rule within 94 cycles. Near lock the TDC read counts 5 and 7 at the same phase and nearly the
   same dither code (206.2 ps with codes 8 and 7 at cycles 66 and 75), the logic's error reached -14
   ps and the halves of the last 30 cycles lay 2.6 ps apart. In the settling runs the count moved by
   only 0.25 to 0.5 ps a dither code, against 1.16 ps from the calibration, and it followed the
   previous count more closely than the phase. The deck's logic moved its dither code 100 ps after the
   reference edge, so the code reached ref_dtc about 0.2 ns after the edge, while the TDC's sampler
   clock leaves ``ref_gate`` about 0.29 ns after it. A standalone deck of ``refbuf``, ``ref_dtc`` and
   ``ref_gate`` at tt behind the kit buffers (run outside sign-off) gave 0.61 ps a code with 1.2 ps
   rms scatter for codes that reach the buffers' inputs 150 ps after the reference input's edge, and
   0.84 ps with 0.42 ps rms for codes that reach them 250 ps or more after it. The loop decks now
   delay the logic's outputs by the kit flop's clock-to-output at the corner (270 ps at tt, 170 ps at
   ff and 570 ps at ss). On the chip the dither register must likewise change after the sampler clock,
   which leaves little margin at ff: there the standalone deck's delay was clean once the code reached
   the kit buffer's input 180 ps or more after the reference input's edge, against the flop's 170 ps
   after its own clock. With that delay the tt settling run alone (5fb86fd, from the same calibration
   and probes, run outside sign-off) met the stop rule at cycle 36: 4.26 ps about the lock phase from
   135.6 ps, halves 0.93 ps apart, the logic's mean 0.15 ps and its largest read 9.77 ps. The loop
   bench itself then met it at tt with the same figures (make loop CORNER=tt at ac2afa1, schematic).

Settling run at ff held off by one logic read
   The ff settling run (loop bench at b2747f5, schematic, the logic's outputs still 100 ps after the
   edge) came down from 125 ps and met every part of the stop rule over cycles 50 to 79 (4.05 ps about
   the mean, halves 1.34 ps apart, the logic's mean 2.76 ps) except one logic read of 10.28 ps at
   cycle 69. The phase then wandered by 5 ps over 50 cycles while the logic's error stayed at +2 to
   +10 ps for 25 cycles, so no later window met it within 95 cycles. The dither code changed inside
   the TDC's reference edge there as at tt.

Dither delay behind the kit buffers
   With the dither pins driven by the kit buffers as on the chip, ref_dtc delays the sampler clock by
   0.84 ps a code at tt and 0.52 ps at ff (standalone decks of ``refbuf``, ``ref_dtc`` and
   ``ref_gate``, codes steady at the edge, run outside sign-off), so 7 delta is 0.90 and 0.77 vernier
   steps against the 1.0 to 1.5 asked. The TDC bench and the loop bench's calibration drive those pins
   from sources through 100 ohm, where the same decks give 1.20 and 0.76 ps a code; the decks differ
   in that drive alone. The loop bench's g_d preset is therefore about 40 % over the chip's dither
   delay, which the LMS then tracks at 1/128 code a cycle. Not mended: the dither drive of the TDC
   bench and of the calibration, and the size of ``ref_dtc``.
   The nmos-unit ``ref_dtc`` that followed drives its units from inverters inside the cell, so the
   pins' drive no longer loads the delay; the standalone decks were not run again with it.

Logic's error scattered at every corner with the new dither delay and window
   With the nmos-unit dither delay and the 4 ns window merged (make loop at 1eba766, schematic, tt,
   ss and ff side by side), no settling run met the stop rule within its 94 to 96 cycles. At tt
   every window from cycle 46 to 64 met the phase, halves and mean parts (phase within 1.8 to 2.8 ps
   of its mean), but held a logic read of 10.26 or 10.65 ps. At ff the phase held within 1.9 ps from
   cycle 57 while the logic's mean stood at -2.8 to -3.9 ps with a 12.53 ps read, and at ss the phase
   still drifted until cycle 57 and the logic's mean then went to -5.3 ps. In each run the logic's
   error scattered by 4.2 to 5.2 ps rms about its mean while the phase held about 1.3 ps rms, in runs
   of several cycles and with no slope against the dither code, where a uniform vernier of 6.3 ps
   would give 1.8 ps. The TDC's reads in the loop thus move with something other than the interval.
   The tt run that met at ac2afa1 had the same kind of scatter, with a largest read of 9.77 ps.
   Cause: the vernier's arbiters remembered their last decision. A settling run at tt at 16dc271 with
   the start and stop rails saved (outside sign-off, calibration figures preset by hand) showed the
   count 9 and count 10 reads overlapping over 5 ps of the interval between the rails' first stage,
   with the lines' own edges the same in every cycle, and the count 10 reads came in runs. A deck of
   the tdc bench's drive that read each of 16 intervals once after a read 25 ps above and once after
   one 25 ps below moved every code boundary by about 6 ps, one whole code, toward the read before it.
   The stop rail clocks each ``saff`` while the start edge is still reaching its inputs, so the
   decision is made on a race, and the nand latch loaded the two decision nodes unequally by the state
   that it held (its input transistor's source either floated or sat at ground). The bench's ramp and
   the calibration's reads step one way, so they never showed it. Mended: ``saff`` buffers both
   decision nodes with an inverter ahead of a nor latch, and the same deck then read every interval
   alike after either history (tt, schematic, 84e116e).

Step hold ended when the stop latch fired
   The windowed calibration spends about 650 of its points a window in the step hold, from 0.6 ns
   before the reference input's edge to 3.0 ns after it, at 182 points a ns; the converters take
   240, 180 and 300 points over the 3.4 ns ahead of the hold at tt, ss and ff, and the rest of the
   window about 70, of 970, 900 and 1040 in all. At ff each point also needs 6.2 Newton iterations,
   against 4.5 at tt and 4.3 at ss (the calibration's deck under the windowed drive, schematic, run
   outside sign-off at 16dc271). With the hold ended after the stop latch had fired (0.96 to 1.04 ns
   after the edge at tt, 1.24 to 1.34 ns at ss and 0.75 to 0.83 ns at ff), at 1.5 ns at tt and ff and
   1.6 ns at ss, the vernier race ran at about 20 points a ns under the truncation error alone, and
   the iterations fell by 14, 16 and 6 %. It moved 12, 19 and 7 of the 52 reads by a code, and Nq by
   +0.33, +0.17 and +0.15 code (g_d by -0.04 code at ss). Not adopted.

Step hold ended at each corner's race end
   The last vernier edge leaves the chain 2.35 ns after the reference input's edge at tt, 3.02 ns at
   ss and 1.87 ns at ff. A hold that ended at 2.5 ns at tt and 2.0 ns at ff saved 6 and 9 % of the
   iterations but moved 3 reads by a code at each corner, although every vernier output had settled
   2.0 ns after the edge, so a read near a code boundary also depends on the time steps of the reads
   before it. At tt the figures stayed within a sixteenth of a code (Nq 12.323 against 12.360
   unrounded, seam -2.457 against -2.423, g_d 0.180 against 0.172); at ff Nq fell by 0.10 code
   (16.638 against 16.740). Not adopted: ss gains nothing, and the tt saving was too small to show
   in the CPU time of a machine shared with other runs (calibration decks as above).

Shorter step-hold lead at ss
   A hold from 0.3 ns before the edge in place of 0.6 ns saved 1.6 % of the iterations at ss but
   moved one read across a quadrant seam (quadrant 3, count 2, to quadrant 0, count 11), and Nq and
   the seam by -0.13 and -0.26 code (calibration deck as above). Not adopted.

Fewer calibration reads
   Fits on every other read of the windowed calibration (the reads of a 28-cycle ramp, whose walk is
   twice as long) gave Nq 9.125 and 10.125 at ss against 9.6875 from all 52 reads, 12.25 and 12.375
   at tt against 12.375, and 16.9375 and 16.625 at ff against 16.75; fits that left out every third
   read moved Nq by up to 0.56 code (calibration decks as above). Not adopted: the calibration needs
   every one of its reads to hold a sixteenth of a code.

Windowed calibration moved by a 10 ps shift of the step hold
   A hold that opened 0.61 ns before the edge in place of 0.6 ns, which saves nothing, moved one of
   the 52 reads at tt (count 11 to 12 in quadrant 2, the read that the 3 ns converter lead moved) and
   one at ss (quadrant 3, count 2, to quadrant 0, count 12, the seam read that the 0.3 ns hold lead
   moved). Nq moved by +0.04 code at tt (12.402 against 12.360 unrounded) and the seam by -0.21 code
   at ss (-1.485 against -1.275), where a single read sits on the quadrant boundary (calibration decks
   as above, 16dc271). Not mended: any change of the drive's time steps can move a read near a code
   boundary, and with it the calibration's figures by more than a sixteenth of a code at ss.

Converter lead of 3 ns
   With the window opening 3 ns before the edge in place of 4 ns, the calibration took 12 % fewer
   iterations at tt but moved one read (count 11 to 12 in quadrant 2) and Nq by +0.09 code (12.448
   against 12.360 unrounded; calibration deck as above), so tt keeps the 4 ns lead. At ff the same
   lead saved 13 % of the iterations (299,281 against 344,766) and 8 % of the points, and moved two
   reads by a code (counts 12 to 11 and 10 to 11 in quadrant 1), with Nq 16.716 against 16.740
   unrounded, the seam -3.084 against -3.073 and g_d 0.205 against 0.201, so the preset Nq falls by a
   sixteenth to 16.6875 while the seam preset stays at -3.0625. A settling deck at ff over three
   preset cycles and twelve closed-loop cycles from 95 ps (run outside sign-off at 16dc271, schematic)
   read the same 13 TDC words and dither codes with either lead, its phase errors within 0.04 ps,
   with 12 % fewer iterations. The iterations saved were cheap ones, probably because device bypass
   skips the idle TDC while only the converters switch: the load time an iteration rose from 1.67 to
   1.98 ms, and run side by side on the same machine, the ff calibration took 901 s of CPU with the
   3 ns lead against 890 s with 4 ns. Not adopted.

Fine code step inside the short run's first cycle
   The short run as one whole-deck run that halts in its presets (ngspice's pipe mode, stopped before
   the last preset edge to move the preset fine code and integrator) first moved its fine code at its
   last preset edge, from the behavioural fit's 44 to 27 at tt (the short run alone at 175ebd8 from a
   calibration and probes at the same commit, schematic, outside sign-off). For about 2 ns after the
   step the oscillator ran near 3186 MHz, below the old code's 3191 MHz, before it settled at 3200.4
   MHz, which set the phase back 6.6 ps after the TDC read that starts the model. The ten cycles then
   followed the model within 16.0 %, where the earlier tt runs at a steady code gave 7.4 to 10.6 %.
   Moving the code one edge before the last preset edge, with six preset cycles, gave 2.8 % at tt
   (71ac3e4, 1017 s of CPU on a shared machine against 299 + 893 s for the two runs).

Short run at ss and ff ahead of its model's drift
   The same single whole-deck run at ss (71ac3e4, schematic, the short run alone, outside sign-off)
   started -41.7 ps from lock at fine code 32, the divider counting 32 in every period, but its phase
   ran to -94.3 ps where the model ran to -112.5 ps, a gap of 43.5 %. The model carries the whole
   deck's drift on from the last two rises of its preset cycles at the fit's code, 0.578 and 0.562 MHz,
   whose ratio of 0.97 is held at 0.95, while at the new code the deck rose by 0.41, 0.37, 0.34, 0.31
   and 0.28 MHz a cycle, each about 0.9 of the one before. Taken again from the same run's records, a
   ratio of 0.90 would give 7.6 % and 0.85 would give 19.7 %. At ff the run started -49.7 ps from lock
   at fine code 7, fell 2 to 6 ps a cycle faster than the model (rises of 1.56 and 1.23 MHz, ratio
   0.79) and slipped a cycle at cycle 7 (560.8 %). Two rises are too few to hold the drift's decay, so
   the single run was not adopted, and the short run still makes a preset run at the fit's code and a
   second run at the code for 3.2 GHz, which at ss followed the model within 4.9 % (84e116e).

Settling run at ss across a quadrant disagreement
   With the arbiters' nor latch, make loop at 84e116e met the stop rule at tt and ff, but at ss
   (schematic, calibration Nq 10.3125, seam -0.8125, g_d 0.188) the settling run came down from its
   start and then sat where the TDC read quadrant 1 and quadrant 2 in turn at the same vernier counts
   of 9 to 11, whatever the dither code. A change of quadrant at an unchanged count moves the decoded
   phase by a whole quadrant, so the logic's error swung between about +30 and -55 ps, its mean
   within -5 to -20 ps, and the phase wandered over 13 to 16 ps; the stop rule was not met within 103
   cycles. The ten whole-deck cycles of the same run followed the model within 4.9 %. A seam read
   should pair a count near 0 in one quadrant with a count near Nq in the next, so the quadrant
   samplers and the stop gates decide differently there at ss. Not mended: the quadrant samplers'
   decision against the stop gates' delay at ss is the next measurement.

   The clean clone's CI run at b67e404 read the ss calibration with one piece that had lost its
   start-up file, so the loop bench at ss ran again with every run reading it (signoff sim at
   f84256a, three pieces, Nq 10.8125, seam -0.4375, g_d 0.181). It missed again in the same way:
   over its last 30 cycles the phase stayed within 3.33 ps of its mean while the logic's own error
   reached 87.6 ps with a mean of 10.8 ps, from a start of 120.6 ps. The quadrant record that was
   to mend it read monotonic 0 at ss and ff (see the design review's T2).

Missed stop rule gave no lock figures
   The loop bench at ss (84e116e) stopped on "the stop rule was not met within 103 cycles", so
   lock_corners, loop_start_step and model_agreement read no value, although the ten whole-deck
   cycles of the same run had followed the model within 4.9 %. A missed stop rule is a result: the
   bench now judges such a run at its last 30 cycles, prints stop_rule_met 0 beside its lock, start
   and model figures, and fails only when a simulation fails or the logic's copy leaves the run's
   fine codes. In that ss run the phase wandered over 13 to 16 ps while the logic's error swung
   between +30 and -55 ps, so the gap to the window's mean alone would have read under 10 ps. A
   missed rule therefore takes the worse of that gap and the logic's largest error as its lock
   error, and its start error against the set point, since the window's mean is no lock phase.

Lost lock gave the model bench no figures
   On the patched copy of the vernier fault (the start lines' resistors at twice their length) the
   model bench at ss stopped on "the error is still over 10.0 ps within the last 30 cycles" (CI at
   9bdf1bd), so the jitter row gave no value and the fault read as not caught. The error came from
   one standby relock whose 400-cycle run never stayed under 10 ps for 30 cycles, and it ended the
   bench before its jitter run. A run that does not settle is a result: a relock or cold lock that
   does not settle now reads its run's length, a jitter run that does not hold its lock reads the rms
   of its timing error over its last 8192 cycles, and the bench fails only on a failed simulation or
   a missing or garbled input. At 5312a1f the patched copy at ss reads 2.33 ps of jitter from a
   locked run (step 15.54 ps, Nq 5.03, 7 delta 0.52 steps), a relock of 4.06 us (the run's length,
   from restart phase 0.19) and 2.32 dB of peaking, where the clean schematic reads 1.30 ps, 1.01 us
   and 1.54 dB.

Missed stop rule's set point from the whole run's reads
   The first loop bench at ss that printed a missed stop rule (48267b5, schematic) took the set point
   as the circular mean over the run of each cycle's phase error plus the logic's own error, as the
   short run does. From cycle 4 on, though, its TDC read a quadrant off in about every other cycle
   while the phase stayed 100 to 124 ps from the set point that its first read gave, so the mean was
   pulled by 150 ps and the start read 29.3 ps and the model gap 79.8 %. A missed rule now takes the
   set point from the first edge's read alone, which gives a start of 119.8 ps from the same records,
   as the bench's plan put it (15.8 codes). The window's phase stayed within 8.76 ps of its mean while
   the logic's error reached 64.4 ps, so the lock error reads 64.4 ps.
