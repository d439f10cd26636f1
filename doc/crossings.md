# Crossings

The locked corners pair slow silicon with cold and low supply, and fast silicon with hot and high supply. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, on the schematic. They are corners of `crossings/nemsd_crossings.toml`, which lists the same cells and benches as `signoff/nemsd.toml` and lives outside `signoff/`, so CI does not run it.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| `ss_1v7_105` | ss | 1.7 V | 105 °C | high |
| `ff_1v7_105` | ff | 1.7 V | 105 °C | low |
| `ff_1v9_m40` | ff | 1.9 V | −40 °C | low |
| `ss_1v7_m40_low` | ss | 1.7 V | −40 °C | low |
| `ff_1v9_105_high` | ff | 1.9 V | 105 °C | high |

You can repeat a run with, for example:

```
signoff sim crossings/nemsd_crossings.toml clkgen cmp_hold loop1 loop2 settle -j 2 --corner ss_1v7_105,ff_1v7_105,ff_1v9_m40,ss_1v7_m40_low,ff_1v9_105_high
signoff sim crossings/nemsd_crossings.toml offset -j 2 --samples 3 --corner ss_1v7_105,ff_1v7_105,ff_1v9_m40,ss_1v7_m40_low,ff_1v9_105_high
```

Name every crossing in `--corner`, because a row with samples otherwise runs at its first corner only.

## Results

| Crossing | `clkgen` strobe misses, rise after P1A fall / fall after P2D rise (ns) | `clkgen` chopper misses, CH change after P1 rise (ns) | `cmp_hold` held changes, STROBE rise to P2 rise / latest output after STROBE (ns) | `offset` sigma and mean, 3 samples (mV) | `loop1` margin, differential / common mode (°) | `loop2` margin, differential / common mode (°) | `settle` error (%), P2D delay (ns) |
|---|---|---|---|---|---|---|---|
| `ss_1v7_105` | 0, 1.00 / 0.101 | 0, 7.36 | 0, 11.78 / 1.14 | 4.00, −44.0 | 74.4 / 89.6 | 91.0 / 89.1 | 0.0090, 36.8 |
| `ff_1v7_105` | 0, 0.73 / 0.069 | 0, 4.23 | 0, 6.93 / 1.01 | 4.10, −51.9 | 78.9 / 89.5 | 86.7 / 88.7 | 0.0065, 23.6 |
| `ff_1v9_m40` | 0, 0.49 / 0.052 | 0, 3.51 | 0, 6.59 / 0.78 | 3.58, −60.2 | 67.8 / 87.7 | 85.5 / 87.9 | 0.0040, 20.4 |
| `ss_1v7_m40_low` | 0, 0.81 / 0.089 | 0, 4.30 | 0, 7.40 / 1.29 | 4.09, −58.3 | 61.4 / 85.9 | 89.6 / 88.5 | 0.0061, 22.9 |
| `ff_1v9_105_high` | 0, 0.63 / 0.060 | 0, 6.76 | 0, 11.92 / 0.76 | 3.99, −43.4 | 78.2 / 89.3 | 87.2 / 88.8 | no value, see below |

Every run that gave a value meets the rows of the locked corners. The smallest margin is the differential loop of OTA1 in its wake-up state (C1 open) at slow silicon, low supply, cold and low passives, 61.4° against 60°, the worse of both chopper states. There the input chopper's switches see only about 80 mV of overdrive, and their resistance with the pair's drain capacitance took the margin from 63.7° without the chopper to 56.2° with 4.5 µm switches. The switches were widened to 8 µm, the output switches narrowed to 2 µm, and each output was loaded with about 0.13 pF, which lowers the wake-up crossover from 137 MHz to 122 MHz and gives the 61.4°. Both chopper states give the same margins in these runs, which have no mismatch. The shortest P2D delay, 20.4 ns at fast silicon, high supply and cold, is still above the 20 ns that OTA1's settling budget assumes. CH changes 3.5 to 7.4 ns after P1 rises, well inside P1 and while OTA1 is off.

The `clkgen`, `loop1` and `settle` columns come from runs on the cells of commit 36dcc37, with OTA1's mirror chopped at fs/2. `settle` there steps by its tolerances, with a 10 ns maximum step. The `settle` run at `ff_1v9_105_high` gave no value. Its reference run, with P2 twice as long, had CH low at the last P2A fall where the real-clock run had it high, so the chopper flop missed a toggle there and the bench stopped. The chopper flop feeds its own inverted output back to D, and with steps of up to 10 ns both can change within one time step. The clock generator alone, run with the `mod` bench's tolerances (reltol of 1e-3 and a 10 ns maximum step), missed 15 toggles in 101 cycles, against none in `clkgen` with its 0.5 ns maximum step at every corner. Until this is resolved, a chopped run must check CH in every cycle, as `settle` and `clkgen` do.

The `cmp_hold` column comes from runs on the benches of commit 99c6c95. The interval from STROBE rise to P2 rise is the clock generator's non-overlap gap, so it is shortest with low passives and fast silicon (6.59 ns at `ff_1v9_m40`) and about 12 ns with high passives. The latest comparator output came 1.29 ns after STROBE at `ss_1v7_m40_low`, in a decision with at most 1.2 mV of overdrive. The logic's timing constraints assume 6.59 ns and 1.30 ns, and at the sign-off corners the own rows strobe_to_capture and decision_delay hold `cmp_hold` to them. The `offset` and `loop2` columns come from earlier runs and were not repeated. The clock generator now also drives CH and CHB and clocks their flop from its delayed P1 phase, which adds a little load to that phase and moved the STROBE rise at `tt_1v8_27` from 0.701 ns to 0.709 ns after P1A fall. OTA1 idles in `loop2`, so its chopper does not enter that loop. The `offset` means are those of this bench, in which one comparator kicks S while the taps are decoupled for eight, and only the sigma is judged.

The first integrator was run as a schematic here. Its drawn and extracted netlist, with the chopper, is judged at the locked corners in `signoff/nemsd_int1.toml`.
