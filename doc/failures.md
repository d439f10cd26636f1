# Design failures

Each note gives what failed, its cause and the fix. Notes are in the order they were met.

## Integrators

**Slow wake-up of OTA1.** The PMOS power switches first sat on the VDDA side of the current sources, so closing them pulled VBP1 down by about 90 mV and swung the CMFB node by about 0.15 V between phases. In the wake-up state x1 had reached only 0.23 of 0.54 V when P2D rose. The switches moved to the drain side, and VBP1 and VBP2 got MIM decoupling, after which x1 returns to its held value within about 6 ns.

**Loop benches broken at ff_1v9_105.** The first loop benches gave the summing nodes DC paths of 100 GΩ, which lost to a few nA of leakage at 105 °C. The operating point left the summing nodes at 0.04 V and the loop gain came out negative. The DC paths are now 1 GΩ, and the sweep starts at 10 kHz.

**Settling margin at the slow corner.** With units of 5 µA, `settle` gave 0.038 % at ss_1v7_m40, which left the extracted integrator little room under 0.05 %. At the real clock x1 still crept by 0.4 mV through the last 60 ns of P2, while OTA1's output common mode rose from 53 mV below VCM toward its settled level and raised the amplifier's gain at the low output. OTA1's unit current went to 7 µA (tail 56 µA and 56 µA at each output while on), which brought the schematic to 0.010 % at ss_1v7_m40 and 0.003 % at ss, 1.7 V, 105 °C. The power at tt_1v8_27 rose from 0.19 to 0.25 mW.

**DC error with mismatch.** In four mismatch samples at tt_1v8_27 with the extracted integrator, `mod` gave 0.288 to 0.745 % FS, one sample over the 0.5 % FS limit. OTA1's input-referred offset, read from its summing nodes, spread from −5.8 to +4.6 mV and moved the averaged code by about 0.11 % FS a millivolt. The `int1_offset` bench (OTA1 alone in ideal feedback, 30 samples) put its sigma at 5.63 mV. Enlarging one group of devices at a time gave about 3.5 mV for the LVT pMOS pair and 4.6 mV for the NMOS mirror and sinks, and nothing for the sources and cascodes. The kit's threshold mismatch of pfet_01v8_lvt is 2.4 times that of pfet_01v8, but a pfet_01v8 pair lost OTA1's output common mode by 0.7 V at ss_1v7_m40 for lack of headroom above inputs at 0.4 V. An L = 1 µm pair with an LVT mirror of L = 1 µm at gm/ID 8 gave 3.09 mV, and one sample of the modulator still read +5.7 mV and 0.529 % FS. An LVT mirror of L = 2 µm at gm/ID 6 gave 2.14 mV but moved the mirror pole near crossover, with 52° of margin at ss_1v7_m40. The drawn OTA1 now has a pair of 135 µm by 1 µm at gm/ID 14 and a standard-VT mirror of L = 1 µm at gm/ID 10, which gives 1.91 mV and 67° at ss_1v7_m40. The 1.1 mV that three sigma within the DC limit needs was not reached by sizing, because a larger pair adds gate capacitance on the summing nodes and a slower mirror costs phase margin. Chopping OTA1 was not tried, because in P1 the idle amplifier's summing nodes hold x1, and swapping the input gates between them would share the gate charge and leak a large part of x1 each cycle. In the `.ci/run` at commit 6842c89 the four modulator samples read 0.012 to 0.319 % FS, within the limit, and the offset row stays open with its three attempts recorded in `doc/attempts/`.

**Common mode of S at power-up.** At ss_1v7_m40 the common mode of S sat 258 mV below and then 100 mV above VCM at the strobes of cycles 1 and 2 after the supply ramp, against the 90 mV bound of its own row. The clock generator rests in P2 while CLK is low, so OTA1 was on through the whole ramp while its CS was never refreshed. Its outputs ended the ramp at 0.09 V, with the CMFB gate 0.09 V above VBP1 and the summing nodes near 0.48 V. When the clock started, the outputs returned to VCM and carried the floating summing nodes to 1.2 V, out of the input pair's range, and in the next P2 x1 ran to VDDA with both outputs. The Cs2 bottom plates took the same step, and OTA2's outputs also sat at VDDA in the first P1. Keeping OTA1 idle through reset was not enough. Its floating CMFB gate, coupled to VDDA through the source gates, ended the ramp at 1.13 V, and OTA1's output common mode woke 467 mV low. With that gate held at VBP1, the summing nodes still ended the ramp near 0.85 V, and x1 ran to VDDA at the first P2. While RST_N is low both amplifiers now idle with their outputs at VCM, each CMFB gate is held at its VBP, and OTA1's summing nodes are held at VREFN, so CC and Ci1 start at their working charge. The common mode of S now stays within 5 mV of VCM from the first strobe at ss_1v7_m40. A first version gated P2 with a nand2_1 in place of the inv_2 that drives p2b. The slower power-switch edges doubled the cycle-to-cycle spread of OTA1's output common mode to 15 mV at ss_1v7_m40, and `startup_cycles` went to 88. The gate now sits ahead of the inv_2.

**Loop-gain vectors not found.** Vectors of an earlier AC run are not in ngspice's current plot, so the loop-gain formulas failed. The benches read them back by plot name.

## Quantizer

**Hysteresis of about 8 mV.** A NAND latch loaded the StrongARM outputs with a gate capacitance that depended on the held state. Identical low-threshold inverters now feed a NOR latch, which brought the offset at the zero threshold to 0.4 mV.

**Offset sigma near its limit.** Input pairs of W = 4 µm, L = 0.5 µm gave about 10 mV in 10 samples. Twice the gate area and a latch length of 0.3 µm give 5.3 mV over 30 samples at tt_1v8_27.

**Outer thresholds moved by kickback.** Eight comparators kick the floating S node and the ladder taps at each strobe. With 1 pF on each tap the outer threshold sat 17 mV high at S, and with 200 fF it sat 24 to 32 mV low. The taps now carry 350 fF and the ladder ratio is set from measured positions. The outer thresholds still move by about 3 % between tt and ss, which the loop takes as a quantizer gain change. Dummy devices driven by the strobe to cancel the kick were mistimed against the tail and were not kept.

**Offset bench missed the flip.** The bench alone shows a mean offset of about −30 mV, because one comparator kicks S instead of eight, and the first ramp of ±40 mV nearly missed it. The ramp is centred 25 mV below the outer threshold and spans ±35 mV.

**Quantizer thresholds at 1.5 times their taps.** With the comparator reset moved to P2D rise, S starts each strobe at VCM instead of about 1.0 V. The kick of the eight comparators at the strobe then pulled the common mode of S down about 110 mV, against 40 mV on taps decoupled by 350 fF, so the signal pairs lost overdrive against the reference pairs. A quantizer sweep at tt_1v8_27 put every threshold at 1.48 to 1.54 times its tap difference. The taps now carry about 127 fF, chosen from sweeps at 150 fF (1.05 to 1.18 times) and 100 fF (0.82 to 0.88 times).

**Quantizer thresholds still 1.55 times their taps in the loop.** With 127 fF on each tap the thresholds held in the sweep but not in the modulator. There x2 follows the comparators' kick through Cf2, so S fell about 155 mV in common mode at the strobe against 106 mV on the taps. A bench with the real second integrator (`quant_loop`) reproduced the 1.55, and the same bench with x2 from a stiff source gave 1.15 to 1.20. The taps now carry about 70 fF, which puts the thresholds at 0.95 to 1.03 times their taps at tt_1v8_27 and 1.13 to 1.17 at ss_1v7_m40 in the modulator. About 20 % of spread over the corners is left, because the kick that the taps must match depends on how fast OTA2 is.

**Hold bench with a resistive S.** Driven through 1 kΩ with no summer, S fell 0.2 V at the strobe and comparator 4 said 0 up to 50 mV above its tap. The bench now feeds S through `nemsd_sum`.

**Offset search lost fault samples.** A first search stage of ±160 mV left 7 of 30 samples of the minimum-size comparator without a figure, which the row reports as not measured. The second-integrator inputs of the bench now carry y = 0.875 V during P1, so the search reaches ±450 mV at S with the inputs inside the supply.

**Offset bench mean of about −81 mV.** The `offset` bench gave means of −82.4, −81.6 and −84.6 mV over 30 samples at the three corners, while the model's quantizer pass put threshold 7 at 1.051 times its tap at tt_1v8_27 (S about +13 mV from the tap). The bench had one comparator kicking S and its two taps, and held x2 with 100 Ω sources. In the quantizer eight comparators kick S, every tap is the reference of two, and x2 follows the kick through Cf2 because OTA2's output floats in common mode for the first nanoseconds (its common mode fell 0.68 times as far as that of S, 0.3 ns after the strobe). So S fell 18 mV at the strobe against 73 mV on the taps, and the reference pair decided at less overdrive. The bench now copies the input currents of its comparator onto S (seven times) and onto every tap, as the other seven comparators would draw them, and lets x2 go 3 ns before the strobe onto 95 fF and 35 kΩ to its level, values taken from the model's quantizer waveforms. With the copies alone the nominal offset at tt_1v8_27 moved from −80.4 to −34.3 mV, and with x2 released as well to +16.5 mV. A run of this bench at reltol = 1e-3 read 8 mV off the one at 1e-4, and one at 1e-5 agreed within 0.2 mV.

## Clock generator

**Strobe 0.1 ns after P1A fall.** The first clear of the comparator-reset latch used a single inverter of the early P1 signal, so STROBE rose only 0.1 ns after P1A fell at tt_1v8_27. A chain of three inverters with a 2 µm channel in the middle now puts it 0.49 to 1.00 ns after P1A fall over every corner and crossing.

**Non-overlap gap too long.** P1A fall to P1 fall came out at 8.6 ns at tt and 12.6 ns at ss, against about 5 ns. The receivers of the RC delay elements had 1 µm channels, which switch at 0.70 V, so the falling delay was about 0.94·RC plus 2 ns of weak inverter. Minimum-length receivers (switching near 0.88 V) now serve the short delays, with the resistors retuned. Only the P2D delay keeps a long-channel receiver, to limit its crowbar current.

**P2D too early at fast and cold.** P2D rose 19.9 ns after P2 at ff, 1.9 V, −40 °C with low passives, just under the 20 ns floor, because the RC spread is about 1.8 to 1 across corners and the resistor's temperature coefficient does not help there. The P2D resistor was lengthened from 220 to 228 µm, which gives 20.5 ns at that crossing and 36.8 ns at ss, 1.7 V, 105 °C with high passives.

## First-integrator layout

**Broken standard-cell rails.** The kit cells were first stepped by their GDS bounding box, which includes the n-well overhang. The gaps broke the rails and wells, LVS failed on 64 PMOS bodies and the implant spacing rules failed. The cells are now stepped by their LEF width.

**Short met3 tracks.** Single-pin nets got met3 tracks below the minimum area (met3.6). Every track now has at least 0.4 µm more length.

**Alternating gate contacts.** Narrow multi-finger transistors from Magic's generator alternate their gate contacts top and bottom, which the script first missed. A second met1 bar now joins the lower contacts.

**Coupling in the wiring channel.** The first layout packed the summing nodes and the C1 top plates among the other met3 tracks. The N side picked up about 4.5 fF from each unit's gate drive and 24 fF from VINN, and the P side 23 fF from VREFP. x1 then drifted by about 15 mV a cycle in `settle`, and the extracted settling at ff_1v9_105 read 0.070 %. Those four nets now run on the top tracks between VSS shields, the P and N coupling differs by less than 2 fF, the drift is about 1 mV a cycle and the settling 0.0013 %. The shields put about 86 fF to ground on each summing node.

## DWA logic

**Icarus warning on constant selects.** Icarus warned of constant selects in `always_*` processes in the SEL logic. Those lines became continuous assignments.

**Decision arrival taken from slow corners.** The input delay of the comparator decisions in the logic's timing constraints assumed 11.75 ns from STROBE rise to P2 rise, the least of three decks run by hand at slow corners. That interval is the clock generator's non-overlap gap, set by its res_high_po and MIM delay elements, so it is shortest with fast silicon and low passives, and `cmp_hold` gave 6.59 ns at the ff_1v9_m40 crossing. The bench now prints the interval and the latest comparator output after STROBE, own rows hold both to the constraint's values at the sign-off corners, and the constraint takes the least interval of the eight corners. The setup slack at the slow corner fell from 7.12 ns to 1.94 ns.

## Benches

**Settling reference moved by leakage.** At ff_1v9_105 `settle` gave 0.044 to 0.051 %, although x1 at the real clock moved by less than 20 µV over the last 100 ns of P2. The reference run had a tenfold clock period, so at 105 °C OTA1 integrated the leakage of its summing nodes for 2 µs in each P2 and the floating nodes of the idle amplifier leaked for 2 µs in each P1. Its x1 moved by up to 0.6 mV from one cycle to the next. A reference with only P2 stretched tenfold still drifted by 0.4 mV, and a linear correction of that drift did not hold, because the drift was not linear. The reference run now doubles only P2, which the real-clock waveform shows to be settled. Its values agree within 70 µV from cycle to cycle, and the figure is 0.003 % at ff_1v9_105.

**Falling decisions not timed in `cmp_hold`.** The first version of the capture timing measured each comparator output's crossing with a measure started at the last time point before it. ngspice skipped a falling crossing that came within a picosecond of that start and returned the next cycle's crossing, so the known-waveform tests printed no timing. The bench now interpolates the crossing between the two time points that bracket it.

## Modulator bench

**Typical run over 20 minutes.** The first `mod` run at tt_1v8_27 was stopped after 20 minutes. A 10-cycle run showed about 32 ms of CPU for each time point of the 789-transistor netlist, and about 600 time points a cycle. The shared `reltol=1e-4` tripled the time points, and ngspice cuts `trtol` to 1 when XSPICE devices are present. The bench now sets `reltol=1e-3`, `xtrtol=7` and the KLU solver, and a maximum step of 10 ns, which brought the 10-cycle run from 330 s to 65 s.

**Run time over 15 minutes under load (open).** In CI the nominal `mod` runs took 13.6 to 15.8 minutes and the mismatch samples 29 to 31.5 minutes, against 7 to 8.5 minutes for a nominal run on an idle machine. A profile of a typical run under load put 73 % of its 1087 s in device evaluation, 10 % in the KLU factorisation and 0.1 % in `d_cosim` and Icarus, with 43343 accepted and 7082 rejected time points, about 150 of the 266 points of a cycle in the strobe window. A mismatch sample run beside a nominal one took the same 18 minutes, so the slow samples came from the load. A 20 ns maximum step moved the start-up state at ss_1v7_m40 (the common mode of S in cycle 0 went from 1 to 430 mV), and strobe marks every 1 ns saved 10 % of the iterations but reordered the codes of 29 cycles at tt_1v8_27 where a comparator decided near its threshold. Neither was kept.

**Comparators resolved at random in the whole loop.** With those settings the loop overloaded within four cycles, although the quantizer gave the right code for every level in a bench of its own. The time step ran to 1.5 ns straight across each strobe, so the StrongARM latches resolved from numerical noise, and a tighter `chgtol` did not help. The bench now adds a source whose corners force time points every 0.5 ns from 2.5 to 11 ns after each falling clock edge, where P1A falls at every corner. The loop then holds x1 and x2 within their expected swing, at about 1.6 times the run time.

**Averaged code 2 % FS off while the integrator followed its DAC.** The steps of x1 matched the count that the DAC applied in every cycle, but CODE showed other counts in about one cycle in ten. The DWA register was clocked at P1 rise, and some comparator latches lose or glitch their decision when the comparators begin their reset at P1A rise, in the same nanoseconds. The logic is now clocked at P2 fall, 5 ns ahead of P1 rise, and CODE matched the DAC count in every cycle of a 13-cycle check. The comparator latch that loses its state at reset is still open.

**Offset bench missed the flip at the slow corner.** Narrowing the ramp to ±35 mV left 22 of 30 samples at ss_1v7_m40 without a flip, because the attenuation from the input to S is lower there and moves the ramp about 35 mV down. The ramp now spans ±60 mV around a centre 5 mV below the outer tap.

**SEL held a stale count at the slow corner.** With the logic clocked at P2 fall, the whole loop at ss_1v7_m40 kept SEL at three units for about a hundred cycles while the comparators said zero, and overloaded. The `d_cosim` model carried a delay of 3 ns, and an output change that follows another within that delay was lost. A delay of 1 ps stopped the Icarus shim with a time reversal whenever ngspice rejected a step, so the model now carries 1 ns. Ten-cycle runs at tt_1v8_27 and ss_1v7_m40 then showed neither fault.

**Loop disturbed at the slow corner.** In the run of `.ci/run` at ss_1v7_m40 a code of 4 at start-up and a code of 7 near cycle 83 threw the loop into runs of code 0, which took tens of cycles to clear. The averaged code missed by 5.9 % FS and the common mode held only after 90 cycles. Checking each cycle's x1 step against the input less CODE found 26 cycles at ss_1v7_m40 and 7 at tt_1v8_27 (−0.7 FS) in which the DAC applied a count other than CODE, because `d_cosim` had lost a SEL or CODE change in a rejected time step. The single such cycle of the 0 FS run at tt_1v8_27 alone made its 0.355 % FS. The decisions are now captured at P2 rise, the `d_cosim` wrapper reads SEL and CODE back after the buffers and re-issues any stale bit before P2D rises, and `mod` counts the cycles whose SEL count at the DAC enable differs from CODE (`dac_code_mismatches`, which must be 0).

**Lost changes while SEL follows the comparators.** With RST_N low, SEL follows the comparator outputs, so its changes come at the strobe. In one run at tt_1v8_27, SEL5 to SEL7 and CODE3 kept their high level after a strobe while the logic drove them low. The wrapper re-issued them 6 ns after the next P2 rise, they were right before P2D rose, and the DAC count matched CODE in every cycle.

**Time reversals of the Icarus shim at the slow corner.** Two `mod` runs at ss_1v7_m40 logged 16 and 18 lines of "time reversal ... in Icarus Shim VPI", each about 10 ps and all about 1.4 ns after P2 rise, where the logic's outputs change, and the bench stopped on them although the waveforms were whole. A change lost there is what the wrapper's read-back re-issues 6 ns after P2 rise, so such a line is now counted (`cosim_time_reversals`) and not fatal, and a new per-cycle check compares the SEL lines of every cycle with the DWA window that the earlier codes give (`dwa_sequence_errors`, which must be 0).

**False re-issues during the supply ramp.** In the same run the wrapper re-issued 17 bits while VDDD was near 0.9 V, because the read-back bridges switch at half the nominal VDDD, above the buffers' high level during the ramp. A bridge on VDDD at 95 % of its nominal level now enables the checks only once the supply is up.

## Model and logic

**OTA1 flicker noise over the budget.** The model's parameter bench put OTA1's in-band input-referred noise at 7.5e-10 V² at tt_1v8_27 (`.noise` with the amplifier held on, an estimate), above the whole in-band budget of 6.3e-10 V². Enlarging one group of devices at a time in a copy of the noise deck put about 95 % of it in the flicker of the NMOS mirror and sinks. The mirror's noise and its pole both follow its gate area, and the wake-up loop at ss_1v7_m40_low had 3.7° to spare, so the mirror could not grow enough alone: L = 2 µm gave 2.2e-10 V² at 42°. A pair at gm/ID 16 (308 µm by 1 µm), whose lower gm ratio and larger gate capacitance make room for a mirror at gm/ID 14, gives 4.9e-10 V² with 61.7° at ss_1v7_m40_low, settling kept and the offset down to 1.44 mV. It still gave 85.2 dB at ff_1v9_105, and the larger extracted integrator took the `mod` transient from 8 to 18 minutes on an idle machine, which the mismatch samples of CI cannot afford under their 45-minute limit, so it was not drawn (`doc/attempts/sndr-1.md`). Reaching the 1.9e-10 V² of the budget needs another mirror topology.

**Quantizer thresholds at 0.69 times their taps in the parameter bench.** With x2 driven from 100 Ω sources the comparators' kick did not move x2, and the thresholds came out far from those of the modulator. A live OTA2 drives x2 in the deck now, and the thresholds sit at 0.9 to 1.1 times their taps.

**Comparators deciding at random in the parameter bench.** Time steps of 1.6 ns ran across the strobe. The strobe-mark source of `mod` puts time points every 0.5 ns there.

**Second-integrator gain of 0.53 in the parameter bench.** x1 moved while P1A was still high. It now moves 20 ns after CLK falls and 9 ns after CLK rises.

**Quantizer deck failing in mismatch samples.** OTA2's offset ran x2 up to 0.37 V over the staircase. A short drift run now sets an x1 that cancels it.

**False settling errors of about 1.3e-4.** The reference step had a different history from the real-clock step. The two are now compared as the swing between a negative and a positive step that follow the same earlier steps. The reference run now also equals the real-clock run exactly up to the measured cycles, where before it doubled P2 in every cycle, and both start from RST_N low.

**Input curve of int1 buried in tolerance noise.** Read inside the extracted integrator at reltol 1e-3, the x1 steps scattered by 0.3 to 0.8 mV, which the model turned into -63 dBc of harmonics. With the summing nodes held by 0 V sources and their current summed trapezoidally, reltol 1e-5 still scattered by about 0.1 mV a cycle at 109 s of CPU, and a current-controlled copy into an ideal capacitor took seven times the Newton iterations. Each summing node is now held by an ideal integrator (a VCVS of gain 1e6 around 1 pF), whose output is read in mid-P1. The curve is within 4.3 µV of a straight line at reltol 1e-4, in 43 to 46 s of CPU.

**Flow constraint on RST_N.** A first constraint bounded RST_N by `set_max_delay 20` to every endpoint, which reached the SEL outputs through their 370.6 ns output delay and gave -352 ns of setup slack. The bound now goes to the registers only, and RST_N is false-pathed to SEL and CODE.

**Metastable comparator in the parameter bench.** In one mismatch sample at ff_1v9_105 a bisection step of the quantizer deck put the input so close to one comparator's threshold that its output sat between 20 % and 80 % of the supply at the read point, and the bench stopped, leaving that sample without SNDR or supply rejection. The deck is not mended yet (review row M8).

**Model comparison stopping the 0 FS run.** In the first whole run with the model, `mod` at 0 FS exited with an error after its transient had met every row, because the noiseless model held code 4 for the whole run and the sinc² average refuses a code that never moves, a check meant for a stuck transistor loop. The model's codes are now averaged with the same weights and without that check (review row M9).

## Chopped first amplifier

**Wake-up margin lost to the input chopper.** With 4.5 µm input chopper switches, OTA1's differential loop in the wake-up state (C1 open) at ss, 1.7 V, −40 °C with low passives fell from 63.7° to 56.2°, because the switches see only about 80 mV of overdrive there and their resistance makes a pole with the pair's drain capacitance. The input switches were widened to 8 µm, the output switches narrowed to 2 µm, and each output was loaded with one 125 fF MIM unit, which lowers the wake-up crossover from 137 MHz to 122 MHz and gives 61.2° to 61.4°.

**Output loads that did not fit the MIM array.** The first output loads were 8 µm by 8 µm, a size that the array does not hold, and the layout script stopped on an unplaced capacitor. They are now 7.76 µm units at the end of the array row, which changes the load by 5 % and left the margin at 61.2°.

**Chopper flop missing toggles at coarse time steps.** The kit flop that made CH fed its inverted output back to D. CH missed its toggle in 7 of 160 cycles of `mod` in mismatch sample 1 at tt_1v8_27, which showed as a lost beat in the alternation of x1's step. In the clock generator alone at reltol 1e-3 with a 10 ns maximum step, CH changed twice in 12 of 160 cycles at tt_1v8_27 and in 2 at ss_1v7_m40 and ff_1v9_105. Read node by node, most failing cycles had the second change at the falling clock edge. A single time step of about 1 ns spanned the flop's internal clock skew, its master took the new D while the slave was still open, and the new state ran through to Q. A few failed at the rising edge, where Q and the fed-back D changed inside one step. A latch open only while P2D is high, so that D held steady from 25 ns after the falling edge through the next rising edge, cut the count to 7, 2 and 0. The rest were a held slave that changed state with no input moving, 25 to 40 ns after any clock edge. Static NAND latches with non-overlapping enables did the same in 3 cycles at tt_1v8_27, each one step before an enable edge. With Gear integration the flop and latch showed none, so the flips come from trapezoidal steps that are long against the cells' own time constants, and a latch with strong feedback then keeps the wrong state. Two latches with non-overlapping enables (the next state while P2D is high, CHQ while D1 is high), each storing on 0.1 pF behind a weak keeper, missed none over 160 such cycles at tt_1v8_27, ss_1v7_m40 and ff_1v9_105. They were taken out again because the quantizer deck of the parameter bench, whose clock generator runs with RST_N tied high, then crawled at steps of a few picoseconds from the first P1 phase on (3 µs of it took over 300 CPU seconds against 71 s with the kit flop), and the cause was not found in time. The kit flop stays, `mod` now reads CH and CHB at every DAC enable (own row chopper_alternation), and the latch version is kept in the history of the repository.

**Kit flop missing from the first-integrator configuration.** The chopper flop is a kit cell, and signoff writes out kit cells only for the cells that a configuration lists, so every `settle` run of `signoff/nemsd_int1.toml` stopped on an unknown subcircuit. That configuration now reads the kit's cell netlists from the PDK.

## Parameter benches

**Start-up measured as a circuit figure.** The int1 decks tied RST_N high, so OTA1's CMFB capacitors started uncharged, and its output common mode was 0.22, 0.55, 0.73 and 0.82 V at the end of the first four P2 phases. The supply coefficient and the DAC unit gains were taken in those cycles. Every int1 and int2 deck now holds RST_N low first, and the int1 deck uses no cycle before OTA1's output common mode holds within 10 mV of VCM, and fails otherwise.

**Four settling cycles too few.** In mismatch sample 1 at tt_1v8_27 OTA1's common mode was still 10.4 mV from VCM after four cycles of the deck, because it closes by about half a cycle. The deck now settles for five.

**Unit gains from steps in opposite chopper states.** With OTA1 chopped, consecutive x1 steps differ by the chopped offset, and unit gains taken against a base in the other chopper state split by up to 6 % in a mismatch sample. Flips and bases are now taken in one chopper state, and the deck drives CH itself so that every cycle's state is known.

**Supply coefficient that follows the chopper state.** In mismatch sample 1 the supply coefficient alternated with CH (for example +7.6e-4 and −1.0e-3 per volt at u = 0), because VDDA moves the mirror's chopped offset. The figure is now taken over pairs of cycles. At u = −0.75 V in sample 1 at tt_1v8_27 two pairs disagree by more than the deck allows, so that sample has no supply figure. Not mended yet.

**Parameter deck flipping CH while OTA1 worked.** The int1 deck drives CH itself and flipped it 5 ns after each clock rise. At ss_1v7_m40 P2A falls 7 ns after the rise, so CH changed before the end of P2, its check found the wrong state in every cycle, and the model comparison of `mod` and three `model` runs there stopped (clean-clone run of commit c69b00e). At tt_1v8_27 the flip fell within a nanosecond of P2A fall. CH now flips 15 ns after the clock rise, inside P1 as the flop's own change does. In a rerun of that run's tt_1v8_27 and ss_1v7_m40 decks with the later flip, OTA1's output common mode reached 10.8 and 34 mV, the latter only in CH-high cycles, so the common mode depends on when the chopper switches move, which is still open (review row N8).

**Quantizer search that hung.** A search that bisected all eight thresholds in one transient, with each comparator's next level formed in the deck from its own decision, took about 220 CPU seconds against 390 for the staircase and its fine pass. In the clean-clone run of commit c69b00e it ran past the model bench's 45-minute limit in mismatch sample 1 at ss_1v7_m40 and sample 2 at tt_1v8_27, and refused a decision sequence that went back from 1 to 0 in sample 3 at ff_1v9_105. The staircase is back until the cause is known.

**Comparator left undecided by a bisection step.** In mismatch sample 1 at ff_1v9_105 a step of the quantizer deck put S so close to one threshold that the comparator was between 20 % and 80 % of the supply at the read. Decisions are now read 1 ns before P2D rise, and a comparator still undecided there takes that step's input as its threshold, which lies within its metastable window.

**Second-integrator common mode away from VCM.** OTA2's output common mode settles about 29 mV from VCM at ff_1v9_105 and in sample 1 at tt_1v8_27, and the P1A edge kicks it by 30 to 70 mV in the last nanosecond of P1. The int2 deck reads it 5 ns before the phase ends and holds it within 10 mV of its own settled level. OTA2 itself was not changed.

**Extracted first integrator outside the common-mode check.** On the drawn and extracted first integrator OTA1's output common mode settled 13 to 24 mV above VCM in the int1 deck, where the schematic held it within about 5 mV, so the deck's 10 mV check stopped the parameter bench and `mod`'s model comparison. A 24-cycle deck of the first integrator with its neighbours (constant SEL, u = 0) put the extracted cell 15 mV above VCM at tt_1v8_27 and the schematic 4.8 mV below it, and removing groups of parasitics from the extracted netlist found three causes. The current sources were drawn in fingers of 6.53, 6.29 and 4.9 µm (tail, fixed and CMFB devices), and the models bin by width, so the three did not keep their 8:6:2 ratio; fingers of one width moved the common mode by 8 mV. The output source drains, which fall about 0.8 V when OTA1 wakes, ran in the channel beside the gate plate of the CMFB sampling capacitor and beside VBP1, and removing those 15 fF took another 7 mV off. The CMFB gate track also ran beside OUTP only (33 against 10 fF). The layout now draws every current source and cascode in fingers of one width, runs the CMFB gate between OUTP and OUTN, and runs the source drains between VSS shields, which left 3 to 4 mV at tt_1v8_27. Mismatch still moved it by up to 15 mV (mismatch sample 3 at tt_1v8_27 sat 12 mV below VCM), because the sinks' mismatch divides by the gm of the CMFB devices, which carried a quarter of each output's current. They now carry half, which cut that sample's shift to about 1 mV. In the same deck the common mode ends 4 to 5 mV above VCM at tt_1v8_27, 6 to 7 mV at ss_1v7_m40 and within 1 mV at ff_1v9_105, and 3.9, 7.3 and 0.5 mV in mismatch sample 3 at tt_1v8_27 and sample 1 at ss_1v7_m40 and ff_1v9_105. The larger CMFB share also raised the common mode at OTA1's first wake after the preset to about 0.13 V, and it still sat 10.5 mV high after five cycles at ss_1v7_m40, so the parameter deck now settles for eight.
