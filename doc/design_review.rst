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
     - Test built and passing. Model rows not built yet (pending).
   * - 2
     - Nq taken as the largest vernier residue reads up to 1.25 Nq, an integer Nq is 8 % off, and
       one bubble code fixes it for good.
     - high
     - Nq from a code-density histogram per quadrant, with four fraction bits and outliers rejected.
     - Logic bench cases with a bubble and a skewed quadrant, model bandwidth row.
     - The decoder takes Nq with four fraction bits and filters single bubbles. The histogram
       (``tdc_norm``) is not built yet (pending).
   * - 3
     - The fine bank moves with the cap corner, so its span fell to 1.12 coarse steps at ff.
     - high
     - Every bank capacitor is built from one unit MIM cell, so ratios are counts. The fine bank
       spans 1.5 coarse steps.
     - osc bench rows ``fine_span`` and ``band_overlap`` at every corner.
     - Run at tt, ss and ff in this release. Crossings not run yet.
   * - 4
     - A set point on a vernier code makes a 14 ps peak-to-peak limit cycle through the TDC dead zone.
     - high
     - The set point lies on a code boundary. Vernier step at most 10 ps.
     - Loop lock rows, tdc bench step, model jitter row.
     - The logic places the set point on a boundary. Loop lock rows and the model jitter row are
       not met or not built yet (pending).
   * - 5
     - Band search cannot tell adjacent bands apart, and acquisition on a wrapped error slips cycles.
     - high
     - Last decision from the unwrapped TDC phase, nearest band, unwrapped and clamped error.
     - Logic bench cases, model cold-lock row.
     - Unwrapped and clamped error built. Band search not built yet (pending).
   * - 6
     - A calibration that cannot succeed ends in a false lock at 31 or 33 reference multiples.
     - high
     - Band search flags failure at code 0 or 31, lock also needs a divider count of 400 plus or minus 1.
     - Logic bench case "band search cannot succeed".
     - Not built yet (pending).
   * - 7
     - The transistor loop was too large, its stop undefined and its fallback without a step.
     - medium
     - One cell a bank bit with ``m`` on kit devices, capture flops in the logic, a fixed run length.
     - loop bench, with its CPU time a corner in the README.
     - Loop bench built. At about 1,900 devices the deck runs at about 12 s of CPU a nanosecond,
       over the budget, so it stays out of sign-off until the deck is smaller (listed).
   * - 8
     - Relock assumed a 100 ps error only, but standby restarts the oscillator at any phase.
     - medium
     - Relock is judged over restart phases across half a cycle plus the 100 ps step.
     - Model relock row, logic bench standby case.
     - Not built yet (pending).
   * - 9
     - Drains of a class-C core peak near 2.3 to 2.5 V at ff, over the 1.95 V thin-oxide limit.
     - high
     - The osc bench prints the peak voltage across every core device; a thick-oxide pair is used
       where the thin one cannot hold it.
     - osc bench ``stress_v`` at every corner.
     - The core pair is ``nfet_g5v0d10v5`` in deep n-well and the bench prints its stress.
   * - 10
     - Lane CML-to-CMOS power was budgeted at 6 mW against 15 to 20 mW needed.
     - medium
     - 17 mW for the lane converters, total budget 41 mW.
     - Power row at tt.
     - Block figures from the block bench. Power bench not built yet (pending).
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
     - Not built yet (pending). The rule stands for the band search.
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
     - The behavioural loop shows the effect (the table in the README). Dither and the model row are
       not built yet (pending).
   * - 5
     - The loop bench ends before the loop settles, and subtracting the mean over the hold window
       hides the remaining error. A 100 ps start still reads 11 to 15 ps of error at cycles 30 to 59.
     - high
     - The gains were moved to alpha 24.5 and rho 0.25 (same bandwidth, less peaking), which settle a
       110 ps step in about 20 cycles. The loop bench also prints the drift between the halves of the
       hold window and the cycle after which the error stays under 10 ps.
     - loop bench ``settle_cycle`` and ``lock_drift_ps``; behavioural loop.
     - Gains moved. The behavioural loop settles after 24 cycles and holds 2.6 ps against its set
       point. The transistor loop has not run its 60 cycles yet (listed in the pending list).
   * - 6
     - A coarse hop during operation moves the frequency by 42 fine codes with no integrator
       correction, so the phase excursion reaches 1.4 oscillator cycles.
     - high
     - On a hop the integrator is shifted in the same cycle by the coarse step in fine codes,
       measured during calibration, and the hop is taken before the rail.
     - Logic bench slow-drift case.
     - Not built yet (pending). The first loop makes no hop.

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
       is kept to the TDC bench and the settling run. The loop bench's two runs met the loop rows
       at tt in 97.8 min of CPU, so it stays a long target and the rows are pending.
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
     - Not met at ff (270 degrees; tt and ss 90) after three attempts: selecting the mode at ff
       costs more tank Q than ss can spare (pending list, design failures).
   * - R5
     - Power over the row. The analog deck drew 55.5 mW at tt.
     - high
     - Budget re-cut at 43 mW, lighter or gated TDC converters, less core current.
     - Power row at tt.
     - Power bench built. It reads 58.7 mW at tt with the logic's estimate; the lane converters
       cannot reach their budget with 50 ps edges at ss and cold (pending).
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
       ss, by 2.50 ns with the complete logic (pending).
   * - R8
     - In lock the TDC is a bang-bang detector, which gave 4.6 to 7.4 MHz of bandwidth.
     - high
     - Permanent subtractive dither through ``ref_dtc``, g_d by sign-sign LMS, bandwidth from the
       model in lock.
     - Model bandwidth and peaking rows.
     - Built: dither, LMS and ``ref_dtc``; the model in lock with noise, quantisers, sigma-delta
       and dither gives 1.93 to 1.96 MHz and 1.47 to 1.57 dB at the three corners. The top level
       still holds the dither code at 0 (pending).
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
     - Built as described, with the ten cycles compared with the linear loop until the model's
       trajectory is wired in.
   * - V5
     - The phase error wraps at the reference edge.
     - medium
     - Each cycle's error is unwrapped into half a period around the lock phase.
     - Loop bench measurement tests.
     - Built and tested.
