Design review
=============

The plan was reviewed twice before design work, by reviewers who had no part in it and who worked
concrete cases through it. Each fault below holds its failing case, its severity, the fix taken and the
test or run that covers it. The status says whether that test or run is built and what it showed.
Severity is high where the fault stops the IP from working or from meeting a row, medium where it
costs margin on a row, and low where it costs accuracy of a figure.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 20 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - Loop latency left out of the gains. With alpha 32, rho 0.7 and K_v 0.32 MHz the continuous
       formula gives 1.97 MHz, but the loop with one cycle of latency gives 2.37 MHz, and 2.66 to
       3.2 MHz at ss.
     - high
     - Gains come from the z-domain loop with its latency. The logic scales them by the measured K_v.
     - ``tests/test_zloop.py`` (known answers with latency), model bandwidth and peaking rows.
     - Test built and passing. The model's bandwidth and peaking rows are met at tt, ss and ff in
       CI (1.92, 2.03 and 1.92 MHz; 1.70, 1.66 and 1.67 dB).
   * - 2
     - Nq taken as the largest vernier residue reads up to 1.25 Nq, an integer Nq is 8 % off, and
       one bubble code fixes it for good.
     - high
     - Nq from a code-density histogram per quadrant, with four fraction bits and outliers rejected.
     - Logic bench cases with a bubble and a skewed quadrant, model bandwidth row.
     - Built. ``tdc_norm`` takes Nq with four fraction bits from a code density over the band
       search's TDC windows, pooled over the quadrants, and the decoder filters single bubbles.
       The bubble and skewed-quadrant cases pass in the logic bench and the model's bandwidth row
       is met. Widths and seams of single quadrants are not measured yet (pending).
   * - 3
     - The fine bank moves with the cap corner, so its span fell to 1.12 coarse steps at ff.
     - high
     - Every bank capacitor is built from one unit MIM cell, so ratios are counts. The fine bank
       spans 1.5 coarse steps.
     - osc bench rows ``fine_span`` and ``band_overlap`` at every corner.
     - Met at tt, ss and ff in CI: the least fine span is 1.53, 1.37 and 1.60 coarse steps and
       the least band overlap 0.342, 0.234 and 0.383 of a band. The crossings are configured
       (``make crossings``) but not run for the oscillator yet (pending).
   * - 4
     - A set point on a vernier code makes a 14 ps peak-to-peak limit cycle through the TDC dead zone.
     - high
     - The set point lies on a code boundary. Vernier step at most 10 ps.
     - Loop lock rows, tdc bench step, model jitter row.
     - The logic places the set point on a boundary, and the model's jitter row is met at every
       corner (1.62 ps at ss, estimate). The ss step fit moves between 8.5 and 12.9 ps from run to
       run, and the loop lock rows are missed (pending).
   * - 5
     - Band search cannot tell adjacent bands apart, and acquisition on a wrapped error slips cycles.
     - high
     - Last decision from the unwrapped TDC phase, nearest band, unwrapped and clamped error.
     - Logic bench cases, model cold-lock row.
     - Built. The model's cold lock takes 30.9, 31.5 and 31.0 us at tt, ss and ff in CI, and the
       logic bench's cold-lock cases pass at every corner.
   * - 6
     - A calibration that cannot succeed ends in a false lock at 31 or 33 reference multiples.
     - high
     - Band search flags failure at code 0 or 31, lock also needs a divider count of 400 plus or minus 1.
     - Logic bench case "band search cannot succeed".
     - Built. The logic bench's searches that cannot succeed end in the failure state, and its
       loops held at 31 and 33 reference multiples never lock.
   * - 7
     - The transistor loop was too large, its stop undefined and its fallback without a step.
     - medium
     - One cell a bank bit with ``m`` on kit devices, capture flops in the logic, a fixed run length.
     - loop bench, with its CPU time a corner in the README.
     - Loop bench built as a long target outside CI. It took 58.1, 49.7 and 68.3 min of CPU at
       tt, ss and ff, against the 130 min that CI leaves for three corners (pending).
   * - 8
     - Relock assumed a 100 ps error only, but standby restarts the oscillator at any phase.
     - medium
     - Relock is judged over restart phases across half a cycle plus the 100 ps step.
     - Model relock row, logic bench standby case.
     - Built. The model's worst relock over 32 restart phases is 1.03, 0.99 and 0.98 us at tt, ss
       and ff in CI, and the logic bench relocks from five restart phases. The model treats the
       standby exit as a preset where the logic restarts after its wake wait (pending).
   * - 9
     - Drains of a class-C core peak near 2.3 to 2.5 V at ff, over the 1.95 V thin-oxide limit.
     - high
     - The osc bench prints the peak voltage across every core device; a thick-oxide pair is used
       where the thin one cannot hold it.
     - osc bench ``stress_v`` at every corner.
     - The core pair is ``nfet_g5v0d10v5`` in deep n-well. The osc bench reads at most 1.43, 1.25
       and 1.76 V across a core device at tt, ss and ff in CI.
   * - 10
     - Lane CML-to-CMOS power was budgeted at 6 mW against 15 to 20 mW needed.
     - medium
     - 17 mW for the lane converters, total budget 41 mW.
     - Power row at tt.
     - Power bench built and in CI. The lanes take 25.3 mW at tt, each converter 11.3 mW, and
       the converters cannot reach their budget with 50 ps edges at ss and cold (pending).
   * - 11
     - Back-gate coupling strength unset. 0.2 % tank mismatch gives 6 degrees of quadrature error
       at m = 0.2 and 27 degrees at m = 0.1.
     - high
     - Coupling m of at least 0.2, with the body divider keeping 0.6 of the swing.
     - Quadrature row with 20 mismatch samples, the coupling-capacitor fault.
     - The osc bench prints m. The quad bench and the fault are not built yet (pending).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 20 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - Both quadrature modes satisfy the coupled tank equations, about 64 MHz apart at m = 0.2. A
       standby exit that starts in the other mode reverses the quadrant order and cannot relock.
     - high
     - A series resistor in each body path makes the body lag its tank, which favours the mode with
       Q lagging I. The osc bench starts the oscillator in both modes and prints the lag each time.
     - osc bench ``lag_start_lag_deg`` and ``lag_start_lead_deg``.
     - Open. Started with Q leading, the oscillator turns to Q lagging at tt and ss but stays
       with Q leading at ff (listed in the pending list).
   * - 2
     - When 3.2 GHz falls midway between two bands the nearest band needs a fine code 21 from
       mid-scale, outside the window of 32 plus or minus 20, so the search fails a healthy part.
     - high
     - The acceptance window must be at least 32 plus or minus 27, and failure is flagged only when
       neither neighbouring band reaches 3.2 GHz.
     - Logic bench case with the target midway between bands.
     - Built. The band search takes the nearer of two neighbouring bands and fails only at code 0
       or 31, and the logic bench's case with 3.2 GHz midway between bands locks.
   * - 3
     - TDC data change before a routed clock tree delivers the edge that captures them, and a 2 ns
       input delay also gives the hold check 2 ns that do not exist.
     - high
     - The logic captures the TDC outputs on the falling reference edge and retimes them. The flow
       gets separate minimum and maximum input delays from the tdc bench.
     - Logic capture stage; flow constraints.
     - Falling-edge capture built. Flow not built yet (pending).
   * - 4
     - In lock the TDC acts as a bang-bang detector whose gain for 2 ps rms of jitter is twice the
       linear gain, which gives about 4 MHz of bandwidth against the 2.5 MHz limit.
     - high
     - Bandwidth and peaking come from the cycle-by-cycle model with noise and quantisers on, and
       subtractive dither spanning one vernier step linearises the TDC.
     - Model bandwidth row.
     - Built in the logic and ``ref_dtc``, and the model's bandwidth row is met at every corner.
       The top level still holds the dither code at 0, so the transistor loop runs without dither
       (pending).
   * - 5
     - The loop bench ends before the loop settles, and subtracting the mean over the hold window
       hides the remaining error. A 100 ps start still reads 11 to 15 ps of error at cycles 30 to 59.
     - high
     - The gains were moved to alpha 24.5 and rho 0.25 (same bandwidth, less peaking), which settle a
       110 ps step in about 20 cycles. The loop bench also prints the drift between the halves of the
       hold window and the cycle after which the error stays under 10 ps.
     - loop bench ``settle_cycle`` and ``lock_drift_ps``; behavioural loop.
     - Gains moved, later to alpha 20.5 and rho 0.35. The loop bench met its stop rule at tt at
       82f6263 and missed it at tt, ss and ff at later commits (pending).
   * - 6
     - A coarse hop during operation moves the frequency by 42 fine codes with no integrator
       correction, so the phase excursion reaches 1.4 oscillator cycles.
     - high
     - On a hop the integrator is shifted in the same cycle by the coarse step in fine codes,
       measured during calibration, and the hop is taken before the rail.
     - Logic bench slow-drift case.
     - Built. Under a slow drift the logic bench's loop hops one band up and its fine code moves by
       the coarse step, with lock held.

Review of the first loop
------------------------

The first loop's cells, levels, benches, logic and notes were read, and the figures were measured on
its schematics with the project's own deck builders.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 20 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - The transistor loop deck is too slow to lock in sign-off. 6 ns of it took 96 s of CPU at tt,
       33 s without the TDC.
     - high
     - Phases reach the TDC only in a window around the reference edge, transient decks use KLU, and
       the specification's two runs serve where a corner still takes over 30 minutes.
     - Loop bench with its CPU time a run.
     - KLU in every transient deck. Measured here, the CPU follows the device count at the pinned
       step: holding the phases still cut the whole deck only from 8.0 to 6.8 s a nanosecond, and a
       working window gate left the TDC bench's time points and iterations within 1.4 % (taken
       out). Device bypass cut the TDC bench 1.45 times but stops a transistor tank's start, so it
       is kept to the TDC bench and the settling run. The loop bench met the loop rows at tt at
       82f6263 in 97.8 min of CPU. At later commits it took 58.1, 49.7 and 68.3 min at tt, ss and
       ff and missed the stop rule, so it stays a long target and the rows are pending.
   * - R2
     - A preset start drops the bias while the logic holds its enables low until its first edge.
     - high
     - A preset load is a running state, and the loop bench presets Nq, the seam offset and the
       dither gain from its own TDC run.
     - Icarus preset test, loop bench.
     - Built. Enables, codes and integrator follow the presets from time zero, and the loop bench
       takes Nq and the seam from the TDC's calibration run at the corner. The enables leave the
       logic's d_cosim wrapper inverted, so the preset bias holds from the operating point.
   * - R3
     - The body coupling network spends half the tank's Q, and at ss the amplitude with every bank
       on is 0.29 V.
     - high
     - Loaded Q at least 0.8 of the coil's, row ``osc_amplitude`` at least 0.4 V.
     - osc bench ``tank_q`` and ``amp_low_v`` at every corner.
     - Not met: tank Q share 0.537, 0.545, 0.551 at tt, ss, ff and 0.206 V at ss with every bank
       on after three attempts (pending list).
   * - R4
     - The mode with Q leading survives at ff.
     - high
     - A coupling phase shift that selects Q lagging I everywhere.
     - Row ``osc_mode`` at every corner, the crossings, the quad bench.
     - Not met at ff (270 degrees; tt and ss 90) after five attempts: selecting the mode at ff
       costs more tank Q than ss can spare (pending list, design failures).
   * - R5
     - Power over the row. The analog deck drew 55.5 mW at tt.
     - high
     - Budget re-cut at 43 mW, lighter or gated TDC converters, less core current.
     - Power row at tt.
     - Power bench built. It reads 63.8 mW at tt in CI with the logic's estimate. The lane
       converters cannot reach their budget with 50 ps edges at ss and cold, and the TDC's
       converters, the cores and the logic are over theirs (pending).
   * - R6
     - The low band edge misses at ff (3.1285 GHz against 3.12).
     - medium
     - A little more bank capacitance.
     - Row ``osc_low_edge``.
     - Met: 3.077 GHz at ff with a 1.53 um unit MIM.
   * - R7
     - The half-cycle datapath misses timing by 3.55 ns at ss.
     - high
     - Two cycles from TDC edge to fine code, with the gains chosen again in the z-domain loop.
     - Flow setup row, model bandwidth row.
     - Two-cycle datapath built with alpha 20.5 and rho 0.35. The unplaced estimate still misses at
       ss, by 2.50 ns with the complete logic at 16 vernier codes; it has not been run at 24
       (pending).
   * - R8
     - In lock the TDC is a bang-bang detector, which gave 4.6 to 7.4 MHz of bandwidth.
     - high
     - Permanent subtractive dither through ``ref_dtc``, g_d by sign-sign LMS, bandwidth from the
       model in lock.
     - Model bandwidth and peaking rows.
     - Built: dither, LMS and ``ref_dtc``. The model in lock with noise, quantisers, sigma-delta
       and dither gives 1.92 to 2.03 MHz and 1.66 to 1.70 dB at the three corners in CI. The top
       level still holds the dither code at 0 (pending).
   * - R9
     - The coil's Q was 11 at every corner.
     - medium
     - Corner parameter ``coil_q``: 10 at ss, 11 at tt, 12 at ff.
     - osc rows at ss.
     - Built. ``coil_pi`` takes its series resistance from ``coil_q``.
   * - R10
     - TDC outputs settle 2.03 to 2.41 ns after the reference edge against 2 ns.
     - medium
     - Falling-edge capture, and separate minimum and maximum input delays for the flow.
     - Flow slack rows, tdc bench.
     - Falling-edge capture built. The flow is not built yet (pending).

Review of the second plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 20 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - V1
     - Rounding of the fine code sets the small-signal bandwidth, 0.62 MHz at 2 ps of modulation.
     - high
     - F keeps its fraction through a first-order sigma-delta at the reference rate.
     - Model bandwidth row at 2 to 10 ps of modulation.
     - Built and tested in Icarus against the bit-exact copy; model bandwidth met at every corner
       at 5 ps of modulation.
   * - V2
     - Eight uniform dither levels put two thresholds on one point, and g_d was too coarse.
     - high
     - Triangular dither from two summed LFSR codes through a 4-bit ``ref_dtc``, g_d with seven
       fraction bits.
     - tdc bench delta figure, model bandwidth row, loop drift figure.
     - Logic side built (triangular to within 0.002, g_d tracks a 0.75-code delay to 96/128 plus
       or minus 6). ``ref_dtc`` with pmos units gives 7 delta of 1.12, 1.18, 1.20 steps in the
       calibration at tt, ss and ff, so the model's ss jitter and cold lock are met; read directly
       at ss it is 1.67 steps against an unreliable 8.52 ps step fit (pending). The top still holds
       the dither code at 0, so the loop bench runs without dither.
   * - V3
     - The integrator was too slow, so an inverted one passed the loop rows.
     - high
     - alpha 20.5 and rho 0.35, the stop rule also needs the logic's mean error within 3 ps, and
       the integrator is preset from the band search's residual.
     - Loop bench stop rule, integrator-sign fault (caught by the logic bench), model cold-lock
       row (met).
     - Gains and stop rule built. With that pole a pure phase step needs about 140 cycles to meet
       the stop rule (behavioural loop: 141), so the loop bench presets the integrator against the
       slow pole (about 70 cycles in the linear loop).
   * - V4
     - The split run saves little, and its ten cycles judge the code, not the phase.
     - high
     - The lanes stay out of the settling run, the gated deck is measured first, and the ten cycles
       start 50 ps from lock and are judged on the phase.
     - Loop bench at every corner, CPU time printed.
     - Built as described. The ten cycles follow the model's trajectory within 4.8, 7.0 and 19.0 %
       at tt, ss and ff, but the bench gives no figure while the settling runs miss the stop rule
       (pending).
   * - V5
     - The phase error wraps at the reference edge.
     - medium
     - Each cycle's error is unwrapped into half a period around the lock phase.
     - Loop bench measurement tests.
     - Built and tested.

Review of the second landing
----------------------------

The cells, levels, decks, benches, logic, model, pending list and failure notes of the second landing
were read, CI was run on a clean clone, and the first review's held-out checks were run again on its
schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 20 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - S1
     - The dither code never reaches the TDC in the transistor loop. The top level ties
       ``ref_dtc``'s code to ground and has no dither port, so the settling runs at tt and ff came
       down as the model planned and then sat one TDC code (7.1 and 4.7 ps) off the set point, the
       logic's mean near -7 ps, and missed the stop rule within 77 and 91 cycles.
     - high
     - The top level carries ``dither[3:0]`` from the logic through kit buffers to ``ref_dtc``, and
       every loop deck bridges the logic's dither code.
     - Loop lock rows at every corner; a deck test that the dither nodes are driven.
     - Built. The top level carries the logic's dither code through kit buffers to ``ref_dtc`` in
       every loop deck and in the power bench, a deck test fails on a tied or floating dither input,
       and the loop bench presets g_d from its own calibration. The decks first changed the dither
       code inside the TDC's reference edge; the logic's outputs now leave d_cosim after the kit
       flop's clock-to-output. The loop bench meets the stop rule at tt and ff outside CI
       (84e116e) and misses at ss; the loop rows stay pending while the bench is outside CI.
   * - S2
     - At ss the TDC's reading is not a function of the interval alone. CI's tdc bench on a clean
       clone read 4 outliers, 1 illegal quadrant, 4 undecided reads and 7 ties in 51 samples at
       ss, quadrant widths of 7.25 to 10.17 codes and 6.9 ps rms error against 3.4 at tt. Step fits
       of one vernier read 8.52, 9.99 and 10.24 ps, the codes saturate at 11 and then read 1 to 2
       low, and with the phases 45 ps earlier the step read 9.65 ps and Nq 8.09 against 8.64 ps and
       9.04. The ss settling run jumped a quadrant between readings near the set point.
     - high
     - The cause is found with the tdc bench at ss, code by code over a fine ramp and with the
       phases at several offsets against the reference, and the circuit is fixed. A new row asks
       for a monotonic characteristic at every corner.
     - Row ``tdc_monotonic``; lock row at ss.
     - Fixed on the schematic. The bench's 1.88 ns reference let the reset overrun the measurement
       at ss, and the arbiter stalled when its inputs swapped during a decision; the bench now leaves
       the TDC its reset and the arbiter's pair drains are joined. The last one-code fall at ss came
       between dither codes, and with the dither delay on the start line's kit resistor the tdc bench
       reads monotonic 1 at tt, ss and ff (1742ad5). The arbiters also remembered their last
       decision, by about one code, which the one-way ramp could not show; a read-history deck
       (``make tdc-history``) found it and each arbiter now has inverters into a nor latch (84e116e).
       ff_passives_high then reads monotonic 1, and ss_passives_low reads 0 on undecided reads at the
       bench's 2.8 ns read (pending). At ss the loop sits where the quadrant samplers and the stop
       gates disagree (pending).
   * - S3
     - The loop rows are not in CI, so the lock met at tt at one commit was lost at a later one
       unseen. The loop bench took 58, 50 and 68 min of CPU at tt, ss and ff, against the 130 that
       CI's 200-minute budget leaves.
     - high
     - Every bench has a CPU budget. One whole-deck run serves the presets and the ten cycles, the
       loop rows run in CI at every corner with tt first, and one whole-deck locked run at tt
       outside CI stands as the locked ngspice run.
     - Loop rows in CI; CI prints its CPU time.
     - Built. The loop rows run in CI at tt, ss and ff (see T1). A single whole-deck short run missed
       the model at ss and ff and was not adopted, so the presets and the ten cycles stay two runs.
       CI prints its wall time, CPU and core count.
   * - S4
     - The body junction is modelled 3.5 times too large. ``diode_pw2nd_05v5``, an n+ to p-well
       junction of 1.35 fF/um², stands for the p-well to deep n-well junction of about 0.39 fF/um²
       (the kit's ``pw2dn``). A small-signal run with the true junction raised the tank's Q share at
       ff from 0.567 to 0.666, and every trade of mode against amplitude scales with the body
       capacitance.
     - medium
     - The junction at its true value: the kit's ``pw2dn`` diode, or, where its series resistance
       stops the transient, a kit capacitor commented as the junction's estimate until extraction
       replaces it.
     - osc rows at every corner, loaded Q share.
     - Built. The kit's ``pw2dn`` stops the transient, so each core has a kit MIM of 136 fF, the
       junction's value at the body's tt bias from the kit's model, commented as an estimate. With
       the body network retuned, ``osc_mode`` and ``osc_amplitude`` are met at every corner; the Q
       share (0.51 to 0.62) stays listed.
   * - S5
     - Power is over the row by 28 %: 63.8 mW at tt. The TDC's two converters take 12.8 mW running
       at 3.2 GHz all the time, while the TDC uses the phases for about 2 ns a reference cycle, and
       the logic takes 8.7 mW with 893 flip-flops clocked every cycle, most of them calibration
       registers.
     - high
     - The TDC's converters are enabled in a window around the reference edge, the logic's
       calibration registers are gated with the kit's clock-gate cell, and the cores are brought to
       their 9 mW budget.
     - Power row.
     - Open. Neither the converters' window nor the clock gating is built, and the cores take
       11.2 mW at tt (pending).
   * - S6
     - The statuses in this table lagged the design. Row 1 of the first review still said the model
       rows were not built, though bandwidth and peaking were met in CI at every corner.
     - low
     - Every status is made true at each landing.
     - This table.
     - Done on this branch. Every status was read against the code, tests, sign-off configuration
       and pending list as they stand.
   * - S7
     - The logic bench tests a width that is never built. Its cocotb bench and the bit-exact copy
       ran the RTL at 16 vernier codes, while the d_cosim wrapper and the chip use 24.
     - medium
     - One width, 24 codes: the RTL's default, the bit-exact copy, the cases, the plant and the
       Icarus benches.
     - Logic bench; the RTL against its copy edge by edge.
     - Built. The logic bench runs 20 cases at 24 codes with no failure (9bf7f81), among them a
       cold lock at ff with the calibration's code offset, whose band search reads up to 20 codes.
       The integrator-sign fault fails 16 of the 20.
   * - S8
     - The logic misses timing at ss. The unplaced estimate gives -2.50 ns on the full cycle and
       -2.10 ns on the sample path at ss_100C_1v60.
     - high
     - The flow closes timing, with the datapath cut where the estimate shows.
     - Flow setup and hold rows.
     - Open. The flow is not built. At 24 vernier codes the estimate gives -2.40 ns on the full
       cycle and -2.26 ns on the sample path at ss (a1c2016, pending).
   * - S9
     - ``flow/`` held the logic bench and its tests where the OpenROAD flow belongs, and the model
       and the logic's cases imported each other.
     - low
     - The logic bench beside the other benches, ``flow/`` for the flow alone, and the import circle
       broken.
     - Structure.
     - Done. The logic bench, its cocotb cases and the reset check are in ``bamquad/``, and
       ``flow/`` holds the flow's scripts and constraints. The loop's parameters and the
       phase-domain TDC sit in a module that both the model and the cases import, and a test checks
       that the cases load without the model.
   * - S10
     - CI fails on a slower machine of the same kind. On a clean clone at fd1eaa6 it took 34.8 min
       of wall time and 179 min of CPU, 2.6 times the README's 14.0 and 67.7. The osc bench's
       ngspice ran past the project's own 20-minute limit at tt, every osc row gave no value, and CI
       exited 1.
     - high
     - No time-out by seconds in the project's code. Runs end at their stop time and by counts,
       each bench's minutes guards it at about four times its quiet wall time, and CI stays under
       40 min of wall time on a quiet 8-core machine, with a CPU budget for each bench.
     - CI on a clean clone, its wall and CPU time printed.
     - Built. The benches have no time-out by seconds and each has its minutes in the
       configuration. CI's wall and CPU time on a clean clone are in the README.

Review of the third version of the plan
---------------------------------------

The third version of the plan was read by a reviewer with no part in it, who checked its claims
against the built netlists, the kit and the recorded figures. Nothing was simulated for it. The
findings were checked against the top level, ``vern_stage`` and CI's run above before the plan was
fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 20 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - W1
     - Windowing the TDC's buffers would stop the divider. The TDC's I buffer also clocks the
       divider, both on ``en_tdc``. Enabled 2 ns in 10, it passes 6.4 of 32 cycles, ``div_out``
       falls to about 20 MHz, the 4 us counts read about 80, the band search fails and the lock
       detector never sees 400 plus or minus 1. Neither the model nor the settling run would show it.
     - high
     - Only the TDC's two converters are windowed and its internal buffers stay on. The power bench
       checks the divider's count.
     - Power bench; osc and loop rows.
     - Not built on the chip. Only the loop's settling run and calibration window the converters,
       and the power bench does not count the divider's edges. Windowed at a 10 ns reference a TDC
       read costs 1.6 times a read of the bench's packed ramp, so the window does not cut the
       benches' TDC ramps (failure notes).
   * - W2
     - Clock gating cannot move the estimated logic power. The estimate gives every net a toggle
       share of 0.2, and a gated register is still costed at the clock rate times a default enable
       duty of 0.5, so the calibration flops' 5.4 mW fall by only about 1.4 mW. With every other
       block at its budget, the lanes' 24.9 mW leave about 53 mW.
     - medium
     - The logic's activity comes from its own run in lock, and the lanes' edge budget is revisited
       with the power row.
     - Power row.
     - Not built. The estimate still takes a toggle share of 0.2 on every net (pending).
   * - W3
     - The vernier-swap fault would change nothing. ``vern_stage`` has the same inverter on every
       rail and a 2.5 kOhm resistor in the start lines sets the step, so swapped line sizes fail no
       row. A one-code fall at every code passes a bare monotonic flag, and at ff the 52-read ramp
       reads only every 1.4 codes.
     - medium
     - The planted slip is the start resistors at twice their length, caught by the model's ss
       jitter row. ``tdc_monotonic`` allows a one-code fall at a seam only, on a ramp finer than a
       step.
     - Fault entry; row ``tdc_monotonic``.
     - Built. The fault ``vernier_start_resistor`` moves the model's ss jitter estimate from 1.93
       to 3.11 ps (fec6c1f), and to 2.25 ps with the dither delay on its own resistor (1eba766), and the monotonic figure follows the logic's decode, one code at a seam only, on
       a ramp of 0.55 to 0.90 steps.
   * - W4
     - The settling run would replace transistor blocks, and its step could not grow. Only the
       oscillator and the dividers may be behavioural, yet fitted edges would replace the TDC's
       buffers and converters, whose timing moves the ss TDC (Nq 9.04, and 8.09 with the phases
       45 ps earlier). Every loop deck caps its step at 6.25 ps, so held inputs would save nothing.
     - high
     - Buffers and converters stay on transistors. The behavioural oscillator rests at its common
       mode outside a window, the converters' window enable stops them, the step cap is lifted
       outside the window, and the calibration runs under the same drive.
     - Loop rows in CI.
     - Built, outside CI. The behavioural oscillator rests at its common mode outside a window and
       the converters' window enable stops them, the step is held only inside the window, and the
       calibration runs under the same drive. The window opens 4 ns ahead of the edge, since at ss
       the converters need that long to settle, and the windowed calibration reads Nq within 0.02
       code of the continuous one at tt and the seam 0.12 code from it, over the tenth asked
       (pending).
   * - W5
     - Extraction would halve the body junction. Each core's p-well is 412 um². The kit's ``pw2dn``
       gives about 100 fF at 1.3 to 1.9 V of reverse bias, where Magic's flat 0.12 fF/um² gives
       about 49 fF.
     - medium
     - The drawn core brings its p-well out as a pin, the levels above add the rest of the junction
       as a labelled estimate, and a test holds the extracted total within 10 % of the schematic's.
     - osc rows on the extracted oscillator.
     - Not built. The oscillator is not drawn yet (pending).

Review of the third landing
---------------------------

The loop bench, the dither in the loop, the arbiters' latch and the true body junction were read at
96c7638, and a clean clone's ``.ci/run`` ran with and without the loop bench in the sign-off
configuration. With it, CI exited 0 in 93.3 min of wall time and 477 min of CPU and met
``lock_typical`` at 3.60 ps, and the loop bench at ss exited 1 on its stop rule.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 20 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - T1
     - The loop rows stayed out of CI for a budget that CI did not need. The loop bench met the
       stop rule at tt and ff outside CI at 47 to 76 min of CPU a corner, against 33 in the plan,
       while CI without it took 29.0 min of wall time and 117 of CPU against a limit of 120 min.
     - high
     - The loop bench runs in CI at its three corners. CI stays under 60 min of wall time and
       320 of CPU on a quiet 8-core machine, with no chain at one corner over 35 min, runs side by
       side within a bench and guards at about 2.5 times a bench's wall time.
     - Loop rows in CI. ``.ci/run`` prints its wall time, CPU and core count.
     - Partly built. The loop bench runs in CI at tt, ss and ff, its windowed calibration in three
       runs side by side beside the probes (6.0 min of wall time at tt against 17.6 in one run), and
       ``.ci/run`` prints its wall time, CPU and core count. CI stays over 60 min of wall time (103.3
       min at 1b7289e, 84.0 at b2ecb1c, 101.6 at 5be6da4 with the converters bench) and the
       loop's chain over 35 min (pending, ``loop_cpu``).
   * - T2
     - The logic's quadrant and the vernier's stop came from two observers of one decision. At ss
       the settling run read quadrant 1 and quadrant 2 in turn at vernier counts of 9 to 11, the
       logic's error swung between +30 and -55 ps and the stop rule failed within 103 cycles. At ff
       the tdc bench read monotonic 0 on a seam fall of 1.5 codes.
     - high
     - The stop latch is the quadrant record. The first of four set latches to set locks out the
       others and their OR stops the vernier, the logic decodes the one-hot record, and a read with
       no gate or two gates is invalid and holds the last error.
     - Row ``tdc_monotonic`` at every corner, lock rows at ss, logic bench case with an invalid read.
     - Not built. A quadrant record was drawn and decoded (commits up to 46856da, merged as notes),
       but the tdc bench read monotonic 0 at ss and ff with it and the settling deck stopped on a
       time step too small, so the TDC keeps its stop latch (failure notes). ``tdc_monotonic`` and
       the loop rows at ss stay pending.
   * - T3
     - A lost lock gave no figure, so the vernier fault was not caught. On the patched copy the
       model bench at ss exited 1, the jitter row had no value and the fault read as not caught.
     - high
     - A bench exits non-zero only when a simulation failed. The model bench prints the jitter of
       the run it made and the cold lock as the run's length when its loop does not lock, and the
       loop bench prints its figures whether or not the stop rule was met.
     - The vernier fault, caught by the jitter row.
     - Built. The model bench at ss reads 2.33 ps on the patched copy against 1.30 ps clean
       (5312a1f), so the jitter row catches the fault, and the loop bench prints its figures with
       ``stop_rule_met`` whether or not the stop rule was met.
   * - T4
     - The whole transistor loop started in a state that the chip never has. Started from kicks at
       0 V, the oscillator rose 5.1 MHz over ten cycles while the buffers' coupling capacitors
       charged, and the phase slipped a cycle about every 35 cycles. The wake wait was a 200 ns
       placeholder.
     - high
     - The whole-deck run is the chip's standby exit. The osc bench measures the restart time from
       the standby operating point with a kick near the tank's thermal level, and the wake wait
       takes the worst.
     - Whole-deck run at tt outside CI, osc bench restart figure, relock row.
     - Partly built. The osc bench's one-exponential fit of its 200 ns restart run from the standby
       operating point reads 454, 571 and 389 ns at tt, ss and ff (CI at b67e404) but misses a slower
       part of the recovery, so at tt the frequency settles only after the 80-edge wake wait. The
       model's relock waits it from a settled oscillator. The whole-deck standby exit ran once at tt
       with the logic unreset, so its wake wait was not tested. Its run with the reset and 61 loop cycles (77932a1) was killed by
       the kernel for memory after 2 h of CPU and left no figures (pending, ``standby_exit``).
   * - T5
     - The oscillator barely starts at ss and -40 °C. With every bank on the tank reaches 0.149 V
       (0.307 V with every bank off) and the cores draw 5.3 mW against 13.0 mW at ss, because the
       beta multiplier gives the tail less current cold with high-resistance passives.
     - high
     - The tank holds at least 0.4 V at the four crossings, either by a bias that holds the tail
       current over temperature or by a binary tail DAC with about three times of range and an
       amplitude detector that lets the sequencer choose the code.
     - osc bench at the four crossings.
     - Not built. It comes with the standby sequence of the integration package (pending,
       ``crossings``).

Review of the fourth version of the plan
----------------------------------------

The changed sections of the plan were read against the netlists at 96c7638, the kit and the
recorded figures by a reviewer with no part in them. Nothing was simulated for it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 20 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - X1
     - A tail code cannot mend the cold amplitude. The tail DAC is a fixed 43 um device beside four
       equal 5.75 um units, so its 16 codes give five currents and a range of 1.53 times, where the
       ss -40 °C crossing needs about 2.7 times the current to reach 0.4 V.
     - high
     - The bias holds the tail current over temperature, or the DAC becomes binary with about three
       times of range above its lowest code and an amplitude detector with its own budget.
     - osc bench at the four crossings.
     - Not built. It comes with the standby sequence of the integration package (pending,
       ``crossings``).
   * - X2
     - The CI budget left no room for a slower machine. 350 CPU-min and a 45 min chain on a quiet
       machine become a 117 min chain on a machine 2.6 times slower.
     - high
     - 320 CPU-min and a 35 min chain, guards at about 2.5 times a bench's wall time and never over
       100 min, the loop bench at all three corners of its rows.
     - ``.ci/run`` prints its wall time, CPU and core count.
     - Built. Each bench's minutes is about 2.5 times its quiet wall time at one corner and at most
       100, and ``.ci/run`` prints its wall time, CPU and core count. The loop's chain at a corner
       is over 35 min (pending, ``loop_cpu``).
   * - X3
     - A latch on the gate outputs would be a third observer. The stop window stays open up to a
       quadrant after the sampler clock, so after a late reversal the next quadrant's gate fires
       too, and a separate latch on the four gate outputs can hold two gates or the later one.
     - high
     - The stop latch itself records the quadrant, and the tdc bench counts reads in which a second
       gate pulsed.
     - Row ``tdc_monotonic``.
     - Not built, with T2. The attempt's record counted no read with a second gate at ss and ff.
   * - X4
     - The restart time was measured once, from a kick the chip never has. The whole deck's 10 mA
       kicks put about 0.5 V on the tank at once and leave out the growth from the thermal level,
       which is slowest where the excess gain is least.
     - medium
     - The osc bench measures the restart at every corner from the standby operating point with a
       kick near 60 uV, and the wake wait takes the worst.
     - osc bench, relock row.
     - Built at the sign-off corners. Each restart starts from a kick of sqrt(kT/C) on the I tank (51
       to 67 uV) and the restart is fitted over 200 ns. The crossings are not run as a bench
       (pending, ``crossings``).
   * - X5
     - A record built like ``edge_latch`` would clear before the logic reads it, because
       ``edge_latch`` precharges its node about 0.3 ns after the reference falls while the logic
       captures on its own clock tree after the falling edge.
     - medium
     - The record holds until the next sampler clock, and the flow's TDC input delays include it.
     - Logic bench, flow.
     - Not built, with T2. The attempt's record cleared at the next sampler clock, and its input
       delays were written for the flow, which is not built.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 20 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - L1
     - After a cold 1.71 V supply ramp the bias stuck at 32 to 71 nA, its start-up holding a diode
       stack below the release threshold.
     - high
     - The start-up device pulls pg to ground.
     - Rows ``bias_start``, ``bias_start_time``.
     - Met at tt, ss and ff.
   * - L2
     - At ss, -40 °C, 1.71 V the converters gave no clock from the oscillator; the first stage's
       mirror left its pair in triode.
     - high
     - Low-Vt 6/0.35 um mirror.
     - Rows ``lane_clocks``, ``lane_swing``, ``lane_duty``, ``tdc_clocks``, ``tdc_swing``.
     - Met at tt, ss and ff.
