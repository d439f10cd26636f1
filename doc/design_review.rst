Design review
=============

The plan of nemsd was read against the nemsd specification by reviewers who had no part in it. They worked concrete cases by hand, and no circuit was simulated for the review itself. Each row below is a failing case that held for the plan, with the fix that the design carries and the run that covers it. A second reading of the plan added rows C1 to C4. Rows D1 and D2 were found in the first whole-modulator runs and change the plan, so they carry the same columns. Rows E1 to E6 were found by reading those runs cycle by cycle, and rows E7 to E10 while mending them. Rows P1 to P4 came from a review of the comparator and logic timing that mends E1 and E2. Rows M1 to M9 were found by the first runs of the model's parameter benches and of the logic's flow. Rows K1 to K6 came from the review of the chopped first amplifier, which mends M1, row K7 from its first runs, rows N1 to N8 from a reading of the first clean-clone run with the model, and row T1 from a check of the logic's constraints at the fast corners.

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
     - The README's run-time table. In one ``.ci/run`` on 8 cores the nominal ``mod`` runs took 13.6 to 15.8 minutes and the mismatch samples 29 to 31.5 minutes, so this stays open in signoff/pending. A profile of a typical run under load put 73 % of its time in device evaluation and 0.1 % in ``d_cosim``, and a mismatch sample run beside a nominal one took the same time, so the longer samples in CI came from the load. A 20 ns maximum step changed the start-up state at ss_1v7_m40 and strobe marks every 1 ns reordered codes at near-threshold decisions, so neither was kept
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
     - The model is to measure int1's input-referred offset in each mismatch sample and hold nominal DC error plus three sigma within 0.5 % FS. ``mod`` now also runs 4 mismatch samples at tt_1v8_27 and prints the offset of each, which showed the case on transistors (row E10).
     - ``mod`` dc_error_pct and int1_offset_mv with mismatch (own row dc_error_mismatch, met for its 4 seeds); ``model`` (not built yet)
   * - C4
     - An offset bench at an inner tap sees the smallest offset. At the outer threshold each pair is nearly fully steered, and latch mismatch refers to the input about five times larger.
     - Medium
     - ``offset`` puts the reference pair at the outermost threshold (T7 and T0) and ramps the signal around that level.
     - ``offset`` at every corner, 30 samples
   * - D1
     - The DWA register was clocked at P1 rise, when the comparators began their reset, and CODE differed from the count that the DAC had used in about one cycle in ten, so the averaged code missed by about 2 % FS at tt_1v8_27. This was first put down to comparator latches that lose their decision at reset.
     - High
     - A comparator bench without ``d_cosim`` shows that no held decision changes when the reset begins, so the latch was not mended. The lost counts were ``d_cosim`` losing output changes, which row E1 mends.
     - ``cmp_hold`` held_changes (own row comparator_hold) at every corner; ``mod`` dac_code_mismatches
   * - D2
     - In the whole loop the transient step ran to 1.5 ns across the strobe, so the StrongARM latches resolved from numerical noise and the loop overloaded within four cycles, although each block passed its own bench.
     - High
     - The ``mod`` bench forces time points every 0.5 ns from 2.5 to 14 ns after each falling clock edge, which holds the P1A fall, the strobe that follows it by up to 1 ns and the regeneration at every corner.
     - ``mod`` at every corner
   * - E1
     - ``d_cosim`` cannot abandon a time step, so an output change that it posts in a rejected step is lost and the analog node keeps its old level. At ss_1v7_m40, -0.7 FS, SEL0 stayed high for nine cycles while CODE read 0, and 26 cycles applied a DAC count other than CODE. At tt_1v8_27, 0 FS, one such cycle alone made the 0.355 % FS of that run. The 5.90 % FS miss at ss_1v7_m40 was this loss, not a circuit fault.
     - High
     - The logic captures the comparator outputs in flops at P2 rise. The ``d_cosim`` wrapper, not the product RTL, reads SEL and CODE back after the buffer cells 6 ns after P2 rise, again at 12 ns if a bit was stale, and re-issues any stale bit before the earliest P2D rise. ``mod`` counts the cycles whose SEL count at the DAC enable differs from CODE and prints the re-issued bits.
     - ``mod`` dac_code_mismatches (own rows dac_code_mismatches and dac_code_mismatches_typical, max 0, every corner and input), dwa_sequence_errors (own row dwa_sequence, the SEL window of every cycle against the pointer that the earlier codes give) and reissued_bits; ``tests/test_cosim.py``
   * - E2
     - The comparators began their reset at P1A rise, after S was released at P2A fall, so their precharge kicked the floating S. At ss_1v7_m40 the common mode of S sat at 1.00 V at the strobe, and at 1.48 V and 0.67 V in the first two cycles, where code 4 came out for S = -0.207 V.
     - Medium-high
     - The clock generator makes a comparator clock (STROBE) with a latch set by its internal P2D and cleared by its own early and delayed P1 signals, so the comparators strobe just after P1A fall and reset from P2D rise while S is held at VCM. The decision flops carry no reset, and while RST_N is low the comparator outputs pass to SEL, so no output is unknown. Both integrators idle through reset (row E9). The ladder ratio comes from the summer's attenuation.
     - ``clkgen`` strobe_misses (own row strobe_timing) at every corner and crossing; ``mod`` quantizer_misses (own row) and s_cm_offset_mv; ``mod`` with RST_N held for 16 cycles (recovery_cycles)
   * - E3
     - ``settle`` gave 0.038 % at ss_1v7_m40 on the schematic, which left the extracted integrator little room under 0.05 %.
     - Medium
     - OTA1's unit current went from 5 to 7 µA. The schematic gives 0.010 % at ss_1v7_m40 and 0.003 % at ss, 1.7 V, 105 °C.
     - ``settle`` at every corner and the own row settling_ss_hot; the same deck on the extracted integrator in ``signoff/nemsd_int1.toml``
   * - E4
     - The README gave 54 minutes for ``.ci/run`` and 20 to 22 minutes a ``mod`` run, while an idle machine took 22.5 minutes and 7.3 to 8.5 minutes.
     - Low
     - The README carries a table of CPU minutes per bench and the wall time of one whole ``.ci/run``.
     - The README's run-time table
   * - E5
     - The thirteen lines of a DAC unit were repeated eight times in ``nemsd_int1.spice``, so the schematic did not show the drawn unit.
     - Low
     - The unit (C1 pair, input and reference switches, SEL gating) is one subcircuit instanced eight times, with no ``m=``.
     - LVS of ``nemsd_int1`` in ``signoff/nemsd_int1.toml``
   * - E6
     - ``make check`` called ``python3 -m pytest``, which a new machine lacks, so only ``.ci/run`` could run the checks.
     - Low
     - The Makefile makes ``build/venv`` from requirements.txt and runs every Python step in it, and ``.ci/run`` calls ``make check``.
     - ``.ci/run`` in a clean clone with an empty HOME
   * - E7
     - With the reset moved to P2D rise, S started each strobe at VCM, and the channel charge of the eight comparators pulled its common mode further down than the taps, so the signal pairs decided with less gain than the reference pairs. A quantizer sweep with 350 fF on each tap put every threshold at 1.5 times its tap difference, and in the modulator, with 127 fF, the thresholds still sat at 1.55 times, because x2 follows the kick through Cf2 where the sweep had driven it from sources.
     - Medium
     - The taps carry about 70 fF, set with the real second integrator driving x2 (bench ``quant_loop``). The thresholds sit at 0.95 to 1.03 times their taps at tt_1v8_27 and 1.13 to 1.17 at ss_1v7_m40 in the modulator, and at 0.87 to 0.95 at ff_1v9_105 in ``quant_loop``. No single capacitor meets 10 % at every corner, so the spread of about 20 % stays and the loop takes it as a quantizer gain change.
     - ``mod`` quantizer_misses (own row, from cycle 2, because the common mode of S is still hundreds of millivolts off in the first cycles after power-up) at every corner
   * - E8
     - The ``settle`` reference with a tenfold clock period let OTA1 integrate the leakage of its floating summing nodes for 2 µs at 105 °C, which moved the reference by up to 0.6 mV from cycle to cycle and reported 0.044 to 0.051 % at ff_1v9_105 for an x1 that was flat within 20 µV.
     - Medium
     - The reference run doubles only P2, where OTA1 works, and keeps P1 at its length. It now equals the real-clock run cycle for cycle up to the measured cycles, and doubles P2 only from there.
     - ``settle`` at every corner
   * - E9
     - After power-up at ss_1v7_m40 the common mode of S sat 258 mV below and then 100 mV above VCM at the strobes of cycles 1 and 2. The clock generator rests in P2 while CLK is low, so OTA1 was on through the supply ramp with its CS never refreshed, and its outputs ended the ramp at 0.09 V. When the clock started, OTA1's floating summing nodes rose to 1.2 V, out of the input pair's range, and x1 ran to VDDA in the next P2.
     - Medium
     - While RST_N is low both amplifiers idle with their outputs at VCM, each CMFB gate is held at its VBP, and OTA1's summing nodes are held at VREFN, so CC and Ci1 start at their working charge. The integrators no longer integrate during reset, and the comparator outputs still pass to SEL. The own row s_cm_offset bounds the largest offset from cycle 2 on at 90 mV.
     - ``mod`` s_cm_offset_mv and startup_cycles at every corner; ``mod`` with RST_N held for 16 cycles (recovery_cycles); LVS of ``nemsd_int1``
   * - E10
     - With mismatch, OTA1's input-referred offset, read from its summing nodes, spread from -5.8 to +4.6 mV over 4 samples at tt_1v8_27 and moved the averaged code by about 0.11 % FS a millivolt, so one sample missed the DC limit at 0.745 % FS. This is the failing case of row C3, now seen on transistors with the extracted integrator.
     - High
     - Partly mended. The ``int1_offset`` bench splits the offset between the LVT input pair (about 3.5 mV) and the NMOS mirror and sinks (about 4.6 mV). OTA1 now has an L = 1 µm pair at gm/ID 14 and a standard-VT mirror of L = 1 µm at gm/ID 10, which brings the sigma from 5.63 to 1.91 mV at 67° of phase margin at ss_1v7_m40. The 1.1 mV that three sigma within the DC limit needs is out of reach by sizing (three attempts in the own row int1_offset), so that row stays open in signoff/pending. In the ``.ci/run`` at commit 6842c89 the 4 modulator samples read 0.319, 0.120, 0.012 and 0.120 % FS with offsets of -2.00 to +1.86 mV, so dc_error_mismatch is met for these seeds. With 1.91 mV sigma and about 0.11 to 0.16 % FS a millivolt, a larger draw would still put roughly one sample in ten over 0.5 % FS, which is why the offset row stays listed. Chopping does not fit an amplifier whose summing nodes hold x1 while it idles.
     - ``int1_offset`` sigma over 30 samples (own row int1_offset); ``mod`` dc_error_pct and int1_offset_mv, 4 samples at tt_1v8_27 (own row dc_error_mismatch)
   * - P1
     - With the decisions captured at P2 rise, every SEL and CODE change comes at the busiest edge of the cycle, so a step that ngspice rejects can still lose a bit in ``d_cosim``, and one lost CODE LSB in a centre cycle moves the sinc² average by 0.39 % FS.
     - High
     - The ``d_cosim`` wrapper reads SEL and CODE back after the buffers 6 ns and 12 ns after P2 rise, before the earliest P2D rise, and re-issues any bit whose level differs from the logic. The product RTL carries no such code.
     - ``mod`` dac_code_mismatches and dwa_sequence_errors at every corner and input (own rows), with reissued_bits printed
   * - P2
     - At ss_1v7_m40 the comparator decisions are valid only 5 to 7 ns before P2 rise, too late for a ones count and pointer add ahead of the register, and ``d_cosim`` shows no logic delay.
     - High
     - The raw comparator outputs are captured in flops at P2 rise, and count, SEL, CODE and the next pointer are computed after them. The flow's constraints are to state the comparator arrival before P2 rise and SEL required within the least P2D delay.
     - ``dwa_flow`` setup and hold slack at slow and fast corners (not built yet, listed in signoff/pending)
   * - P3
     - A comparator-reset latch cleared from the driven P1 and P1A lines can race at P1 rise by about 0.1 ns and strobe the comparators before u and x2 have reached S.
     - High
     - The clock generator clears the latch from its own early and delayed P1 signals, so STROBE rises only between P1A fall and P1 fall.
     - ``clkgen`` strobe_misses (own row strobe_timing) at every corner and at the five crossings of doc/crossings.md
   * - P4
     - With the decision flops reset, SEL is 0 for as long as RST_N is low and the DAC feeds -1 FS, so x1 leaves its linear range after one or two cycles and both integrators clip before the loop starts.
     - Medium
     - The decision flops carry no reset, and while RST_N is low the comparator outputs pass straight to SEL, so no output is unknown. Since row E9 both integrators also idle through reset with their common-mode feedback preset, so x1 holds at zero and nothing clips.
     - ``mod`` with RST_N held for 16 cycles at ss_1v7_m40 (recovery_cycles, s_cm_offset_mv)
   * - M1
     - OTA1's in-band input-referred noise by ``.noise`` (39 Hz to 10 kHz, amplifier held on, an estimate) was 7.5e-10 V² at tt_1v8_27, above the whole 6.3e-10 V² in-band budget, about 95 % of it the flicker of the NMOS mirror (nfet_01v8, 6.3 µm by 1 µm).
     - High
     - Mended by the chopped mirror (rows K1 to K6 and N1). Before it, a wider pair (gm/ID 16, 308 µm by 1 µm), whose gate capacitance pays for a wider mirror (gm/ID 14, 14.8 µm by 1 µm), gave 4.9e-10 V² at tt_1v8_27 and 5.3e-10 at ff_1v9_105 with 61.7° of margin at ss_1v7_m40_low and 1.44 mV of offset sigma, but 85.2 dB at ff_1v9_105 and twice the run time of ``mod``, so it is recorded as the first attempt of the sndr row and not drawn. A longer mirror (L = 2 µm, 2.2e-10 V²) took the margin to 42°. The mirror's noise and its pole both follow its gate area, so the 1.9e-10 V² that the budget allows needs another mirror topology. The sndr row stays open in signoff/pending.
     - ``model`` sndr_db and its budget at every corner and sample (row sndr); ``loop1`` at every corner and crossing
   * - M2
     - The input-charge curve of int1 (row C2), read from x1 steps in a transient of the extracted integrator at reltol 1e-3, scattered by 0.3 to 0.8 mV about a straight line at tt_1v8_27, and the model turned that scatter into -63 dBc of harmonics (SNDR 62.9 dB with that effect alone). A differential input network with bottom-plate sampling is linear to far better than that, so the figure was the simulator's, not the circuit's.
     - High
     - The curve is read from the input network alone (the eight DAC units, their switches and the real phases), with each summing node held by an ideal integrator in place of OTA1 and read once a cycle in mid-P1. At reltol 1e-4 its nine points lie within 4.3 µV of a straight line in 43 to 46 s of CPU, and the effect's budget share at tt_1v8_27 fell to 2.3e-12 V² (0.4 %).
     - ``model`` budget line of the input-charge curve at every corner and sample
   * - M3
     - The supply coefficient of the extracted first integrator, from x1 steps at VDDA ± 20 mV, was 6.6e-4 at tt_1v8_27 and 1.3e-3 at ss_1v7_m40 without mismatch, about 58 dB of rejection at ss against the 60 dB row, and 9.5e-3 in mismatch sample 1. It depends on the signal: the +0.355 V steps moved by 0.6 to 0.8 mV between the two supplies and the -0.355 V steps by 0.04 mV.
     - High
     - The figure was the start-up of OTA1's common mode, not a supply path (row N3), and the bench now measures a settled state.
     - ``model`` psrr_db at every corner and sample (row psrr)
   * - M4
     - The second integrator's gain read 0.954 at tt_1v8_27 and 0.949 at ss_1v7_m40 where Cs2 equals Ci2, and a held x2 changed by about 2 % of itself a cycle. The parameter file has no key for the hold change, so the model carries the gain and not the leak.
     - Medium
     - None yet. A gain of 0.95 on x2 moves the NTF zero by a few percent and costs little SQNR at OSR 128, which the model shows in its int2 row.
     - ``model`` budget line of int2's coefficient
   * - M5
     - The parameter benches of one corner and sample cost 5 to 8 CPU minutes, against the 4 that the plan's CI budget allows for a model run, mostly in the quantizer staircase (60 clock cycles) and the two supply runs at reltol 1e-4.
     - Low
     - ``mod`` compares with the model in its nominal runs only and skips the supply runs, which it does not use.
     - ``.ci/run`` wall time in the README
   * - M6
     - RST_N reaches the DWA flops without a synchroniser. A release close to a capture moves the first DWA cycle by one clock only, because the pointer stays at 0 until the capture after the running flag is set.
     - Low
     - None needed. The flow bounds RST_N to the registers at 20 ns and false-paths it to SEL and CODE.
     - ``dwa_sim`` reset test (row dwa_reset); ``dwa_flow`` slack (rows dwa_setup_slack and dwa_hold_slack)
   * - M7
     - The model's input gain comes from the held input network and its DAC unit gains from the extracted integrator, and the two disagree by 0.03 to 0.39 % in slope across four mismatch samples at tt_1v8_27. A 0.3 % ratio between input and DAC gain alone moves the averaged code at -0.7 FS by about 0.2 % FS. On the tried sizes of row M1 the model read 0.325 % FS of DC error at ff_1v9_105 where the transistors read about 0.10, and at tt_1v8_27 model and transistors read -0.6991 and -0.7009 FS, 0.18 % FS apart against the 0.2 % FS of the model-agreement row.
     - Medium
     - Both gains now come from one settled run of the int1 deck (row N4).
     - ``mod`` model_error_pct at every corner (row model_agreement)
   * - M8
     - In mismatch sample 1 at ff_1v9_105 the quantizer deck of the model's parameter bench stopped with a comparator output between 20 % and 80 % of the supply at a read point. A bisection step had put the input close enough to that comparator's threshold to leave its decision unresolved at the read, and the bench fails rather than guess the bit.
     - Medium
     - Mended as row N5.
     - ``model`` at every corner and sample (rows sndr and psrr)
   * - M9
     - At 0 FS the noiseless model holds code 4 for all 160 cycles, which is the ideal loop's answer there. ``mod`` averaged the model's codes with the transistor average, whose check refuses a code that never moves, so the 0 FS run exited with an error and the DC error, power and SEL rows of that input had no value in the ``.ci/run`` of commit 5be9a15.
     - High
     - ``mod`` applies the sinc² weights to the model's codes without the stuck-loop check, which stays on the transistor codes. A test runs the comparison on the ideal parameter set at 0 FS.
     - ``tests/test_mod.py``; ``mod`` at 0 FS at tt_1v8_27 (``signoff sim``, after the fix)
   * - K1
     - An input chopper at the pair gates, with 0.6 pF of gate reset to VREFN in every idle phase, samples kT·Cg/C1² a side per cycle. At ff_1v9_105 with C1 = 0.855 pF that is 10.6 % of the in-band budget, and about 7 % more when the chopper opens.
     - High
     - No chopper switch touches a gate. The gates stay wired to the summing nodes and are preset only while RST_N is low.
     - ``model`` sndr_db with the split noise estimate at every corner and sample (row sndr)
   * - K2
     - Gates that float in idle and join the other summing node carry each cycle's summing-node voltage across, so every unchopped error and OTA1's white noise reach the input scaled by 1 + 2Cg/C1, 4.8 to 5.8 in power (84.4 dB at ff_1v9_105).
     - High
     - The input chopper sits at the pair drains and the output chopper at the sink drains. The mirror diodes, their cascodes and the sinks are chopped, and the pair is not.
     - ``model`` sndr_db at every corner and sample; ``loop1`` in both chopper states
   * - K3
     - The chopped offset Vc alternates at the summing node, and x1 steps by about ±(2 + C1/Ci1 + 2Cp/Ci1)·Vc each cycle, so the tone at fs/2 reaches y several times larger than Vc. The sinc² DC test nulls it.
     - Low
     - The model applies Vc at the summing node with that equation and the sign of CH, and the residual constant offset separately, both from the same sample's amplifier deck.
     - ``tests/test_model.py`` (the fs/2 tone against the equation); ``model`` sndr_db in every mismatch sample
   * - K4
     - The chopper switches cost OTA1 about 1.8° at the C1-open crossover and 0.5° at the cascode source, against 3.7° to spare at ss, 1.7 V, −40 °C with low passives.
     - Medium
     - The switches are sized for their drop and for the capacitance they add to the mirror node, and ``loop1`` prints the worse of both chopper states in both the integrating and the wake-up state.
     - ``loop1`` at every corner and at the crossings of doc/crossings.md
   * - K5
     - A chopper cut between the cascode drain and the diode gate makes the two diodes a cross-coupled latch in the swapped state, and sink gates left with the pair drains reverse the loop.
     - Medium
     - The input chopper has the pair drains (pa, pb) on one side and da, db (cascode drain, diode gate and sink gate) on the other.
     - ``loop1`` in both chopper states; ``mod`` at every corner
   * - K6
     - An ``nfet_01v8_lvt`` switch at 0.84 V with its gate at 1.7 V has about 0.15 V of overdrive, and with the pair's drain capacitance it costs 2.2 to 5.1° in the wake-up state, which with K4 leaves about 59.8° at ss, 1.7 V, −40 °C with low passives.
     - Medium-high
     - The input switches are 8 µm wide, the pair's drains are drawn in fingers, and one 125 fF MIM unit on each output lowers the wake-up crossover by about 10 %.
     - ``loop1`` at ss_1v7_m40_low in both chopper states; ``settle`` and settling_ss_hot
   * - N1
     - The model gave 84.32 to 84.38 dB at tt_1v8_27, 85.42 to 85.50 at ss_1v7_m40 and 83.12 to 83.21 at ff_1v9_105. OTA1's in-band noise (``.noise`` estimate) was 7.5e-10 V² at tt_1v8_27 and 1.0e-9 V² at ff_1v9_105, about 95 % of it the flicker of the NMOS mirror diodes and sinks, against 6.3e-10 V² for the whole budget.
     - High
     - OTA1's mirror is chopped at fs/2 (rows K1 to K6). The parameter bench splits the ``.noise`` contributions by device, counts those between the choppers at their density near 1.28 MHz, and the model applies both parts.
     - ``model`` sndr_db at every corner and sample (rows sndr and sndr_stretch); own row sndr_typical with the planted Ci1 fault
   * - N2
     - The int1 decks of the parameter bench tied RST_N high, so OTA1's output common mode at the end of the first four P2 phases was 0.22, 0.55, 0.73 and 0.82 V, and the supply runs and unit cycles were taken in those cycles.
     - High
     - Every int1 and int2 deck holds RST_N low first. The int1 deck settles for five cycles, prints OTA1's common mode in every cycle it uses and fails if one is more than 10 mV from VCM.
     - ``model`` at every corner and sample
   * - N3
     - Supply rejection missed at 40.5 to 66.9 dB. The supply steps of two runs were taken in the start-up cycles above, and one cycle's step in mismatch sample 1 moved by 0.79 mV between the runs and the next by 0.03 mV, so the coefficient was the start-up and not the supply.
     - High
     - The supply is stepped by 100 mV inside one transient after the common mode has settled, at five inputs from −0.75 to +0.75 V, and each figure is taken over pairs of cycles in both chopper states, only where repeated pairs agree. The model interpolates the coefficient at each cycle's input, so a supply tone also modulates the gain. In sample 1 at tt_1v8_27 the pairs at −0.75 V disagree, and that sample has no figure (open in signoff/pending).
     - ``model`` psrr_db at every corner and sample (rows psrr and psrr_stretch)
   * - N4
     - The model's code differed from the transistors' by 0.415 % FS at ff_1v9_105, with its input gain and DAC unit gains from two benches (row M7), the unit gains also taken before the common mode had settled.
     - Medium
     - The input curve and the unit gains come from one settled run of the int1 deck, the input at each code whose DAC level equals it, so their ratio carries no error of a second bench.
     - ``mod`` model_error_pct at every corner (row model_agreement)
   * - N5
     - The quantizer deck stopped on a metastable comparator in mismatch sample 1 at ff_1v9_105 (row M8), so sndr and psrr had no figure there.
     - Medium
     - Decisions are read 1 ns before P2D rise, and a comparator still undecided there takes that step's input as its threshold. More than one such step in a ramp fails.
     - ``model`` at ff_1v9_105 in every sample
   * - N6
     - None found. In that run each cycle's x1 step was within 0.1 V of u − v in every ``mod`` run, against 7, 1, 26 and 8 wrong cycles before rows E1 and P1. The steps carry a mean error of −0.65 to −1.07 mV, which is the DC error of 0.07 to 0.10 % FS.
     - Low
     - None needed. The SEL count against CODE is kept at 0.
     - ``mod`` dac_code_mismatches and dwa_sequence_errors at every corner and input
   * - N7
     - The ``.ci/run`` took 68 to 83 minutes on 8 cores. The planted Ci1 fault reran all twelve ``model`` runs, ``settle`` stepped every 0.2 ns through 10.8 µs of the whole modulator, and the ``mod`` runs took 14 to 30 minutes each under load.
     - High
     - The Ci1 fault aims at the own row sndr_typical at tt_1v8_27 without samples, and ``settle`` steps by its tolerances with a 10 ns maximum step. ``settle`` also starts from RST_N low and runs 8 cycles in place of 11, the quantizer thresholds come from one bisection run in place of a staircase and a fine pass, and ``mod`` compares with the model only at -0.7 FS. The CPU budget of 240 minutes is still not met.
     - ``.ci/run`` wall time in the README
   * - K7
     - The chopper flop feeds its inverted output straight back to D. In runs with coarse time steps CH missed its toggle in 7 of 160 cycles of ``mod`` in mismatch sample 1 at tt_1v8_27, in 15 of 101 cycles of the clock generator alone at reltol 1e-3 with a 10 ns maximum step, and in the reference run of ``settle`` at ff_1v9_105_high. With ``clkgen``'s 0.5 ns maximum step it toggled exactly once in every cycle at every corner and crossing. Whether a coarse step lets the fed-back D race the clock in the simulator or the flop's hold margin is short has not been settled.
     - Medium
     - None in the circuit yet. Two latches with non-overlapping enables, each storing on 0.1 pF behind a weak keeper, missed no toggle in 160 coarse-step cycles at three corners, but slowed the quantizer deck of the parameter bench to steps of a few picoseconds and were taken out again. ``mod`` now reads CH and CHB at every DAC enable.
     - ``clkgen`` chopper_misses (own row chopper_timing); ``mod`` chopper_misses (own row chopper_alternation) at every corner; ``settle`` stops on a CH difference
   * - N8
     - With the drawn and extracted first integrator OTA1's output common mode settles 17 to 25 mV above VCM in the settled cycles of the int1 deck (samples 2 and 3 at tt_1v8_27 in the clean-clone run of commit b1fcc7b), and the deck's 10 mV check stops the parameter bench, so the model rows get no value with the extracted cell.
     - High
     - Three layout causes, found by removing parasitic groups from the extracted netlist: current sources in fingers of three widths (the models bin by width), output source drains swinging beside the CMFB sampling capacitor and VBP1, and the CMFB gate beside OUTP only. Every current source and cascode is now drawn in fingers of one width, the CMFB gate runs between the outputs and the source drains between VSS shields. Half of each output's current is now under common-mode control, which halves the shift that the sinks' mismatch gives. The parameter deck settles for eight cycles after the CMFB preset and flips CH 15 ns after the clock rise. In the clean-clone run of commit c69b00e the common mode sat 3 to 5 mV from VCM in ``mod``, but reached 10.2 to 14.7 mV in CH-high cycles of the int1 deck, and up to 34 mV at ss_1v7_m40 with the later CH flip, so the row is still open.
     - ``model`` and ``mod``'s model comparison at every corner and sample; ``loop1`` common-mode margin
   * - T1
     - The logic's input delay assumed 11.75 ns from STROBE rise to P2 rise, taken at slow corners only. ff_1v9_m40 gives 6.59 ns.
     - Medium
     - Input delay from the least of eight corners.
     - ``cmp_hold`` own rows strobe_to_capture and decision_delay; ``dwa_flow`` setup slack
