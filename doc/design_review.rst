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
