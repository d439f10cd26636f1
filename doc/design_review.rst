Design review
=============

The plan of nemsd was read against the nemsd specification by reviewers who had no part in it. They worked concrete cases by hand, and no circuit was simulated for the review itself. Each row below is a failing case that held for the plan, with the fix that the design carries and the run that covers it. A second reading of the plan added rows C1 to C4. Rows D1 and D2 were found in the first whole-modulator runs and change the plan, so they carry the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the three feedforward capacitors wired alike, S holds u - x1 + x2. At -0.7 FS the poles of the NTF move to 1 ± j and x1 reaches 0.5 V differential by cycle 9.
     - High
     - Cf1 is cross-connected (X1N drives the SP side), so S holds u + x1 + x2.
     - ``mod`` dc_error_pct at -0.7 FS at every corner
   * - R2
     - Idle outputs pulled to VDDA leave the summing node of OTA1 near 1.2 V at ss_1v7_m40, where the LVT PMOS pair lacks the VSG to wake within the phase.
     - High
     - Idle outputs are held at VCM by LVT transmission gates and every branch current is cut by a series switch, so the summing node idles at VREFN ∓ x/2.
     - ``settle`` prints the output common mode at P2D rise; ``mod`` startup_cycles
   * - R3
     - P2D 60 ns after P2 leaves 125 ns to settle, and a 22 MHz OTA1 reaches only 0.15 %.
     - Medium-high
     - P2D rises 20 to 40 ns after P2, and OTA1 is sized for 26 MHz or more at ss_1v7_m40 with high capacitors.
     - ``settle`` error_pct and p2d_delay_ns
   * - R4
     - A settling bench without the next stage halves the load, so a slow OTA1 passes.
     - Medium-high
     - ``settle`` loads int1 with int2 and the summer with its comparators, and presets x1 with one cycle at code 2.
     - ``settle``
   * - R5
     - With C1 open between P2 and P2D the feedback factor rises from 0.45 to 0.82, and a 60° margin in the integrating state falls to about 32°.
     - Medium
     - ``loop1`` and ``loop2`` print the worse of the integrating and the wake-up state.
     - ``loop1``, ``loop2``
   * - R6
     - Without advanced phases Cs2 leaves the summing node of OTA2 as OTA2 turns off and leaks part of x2, and the DAC opens with the C1 top plates.
     - Medium-high
     - P1A and P2A fall 5 ns ahead of P1 and P2 and reach int2 and the summer, and P2D falls with P2.
     - ``mod`` dc_error_pct at -0.7 FS
   * - R7
     - The CI estimate counted only the modulator runs, and one typical run may take 9 to 43 minutes on one thread.
     - High
     - The first typical ``mod`` run is timed and each must stay within 15 minutes; the bench is mended if not, never the design.
     - Wall times of ``mod`` and of ``.ci/run`` in the README; a ``mod`` run took 20 to 22 minutes in ``.ci/run``, so this stays open in signoff/pending
   * - R8
     - The power row claimed the logic, which draws nothing in ``d_cosim``.
     - Low
     - The power figure counts the buffer cells at transistor level, and the logic's power comes from its flow.
     - ``mod`` power_mw at tt_1v8_27
   * - R9
     - At ff_1v9_105 with low capacitors C1 is 0.855 pF, and kT/C takes 30 % of the noise budget.
     - Medium
     - The noise budget is written for that corner.
     - ``model`` sndr_db at ff_1v9_105 (not built yet)
   * - C1
     - IBIAS is fixed, so gm of OTA1 falls by up to 0.62 from -40 to 105 °C. Slow silicon at 1.7 V and 105 °C with high capacitors leaves about 5τ and a 0.7 % error, and no corner runs it.
     - Medium-high
     - OTA1 is budgeted at that condition, and an own row runs ``settle`` there.
     - ``settle`` row settling_ss_hot
   * - C2
     - No model input sweeps VIN, so distortion of the input switches at ss_1v7_m40 (a third harmonic of -80 dBc) fails no row.
     - Medium
     - The model is to apply the charge that int1 integrates at several input levels across ±0.71 V, measured at full rate with the real switches.
     - ``model`` (not built yet; listed in signoff/pending)
   * - C3
     - The offset of OTA1 adds straight to the DC error, and ``mod`` runs without mismatch, so one chip in 20 could miss 0.5 % FS unseen.
     - Medium
     - The model is to measure int1's input-referred offset in each mismatch sample and hold nominal DC error plus three sigma within 0.5 % FS.
     - ``model`` (not built yet; listed in signoff/pending)
   * - C4
     - An offset bench at an inner tap sees the smallest offset. At the outer threshold each pair is nearly fully steered, and latch mismatch refers to the input about five times larger.
     - Medium
     - ``offset`` puts the reference pair at the outermost threshold (T7 and T0) and ramps the signal around that level.
     - ``offset`` at every corner, 30 samples
   * - D1
     - The DWA register was clocked at P1 rise, when the comparators begin their reset. Some comparator latches lost or glitched their decision at that edge, so CODE differed from the count that the DAC had used in about one cycle in ten, and the averaged code missed by about 2 % FS at tt_1v8_27.
     - High
     - The logic is clocked at P2 fall, 5 ns ahead of P1 rise, while every comparator still holds its decision. The comparator latch that loses its state at reset is listed as open.
     - ``mod`` dc_error_pct; the comparator latch is in signoff/pending
   * - D2
     - In the whole loop the transient step ran to 1.5 ns across the strobe, so the StrongARM latches resolved from numerical noise and the loop overloaded within four cycles, although each block passed its own bench.
     - High
     - The ``mod`` bench forces time points every 0.5 ns from 2.5 to 11 ns after each falling clock edge, where P1A falls at every corner.
     - ``mod`` at every corner
