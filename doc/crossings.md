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
signoff sim crossings/nemsd_crossings.toml loop1 loop2 settle -j 2 --corner ss_1v7_105,ff_1v7_105,ff_1v9_m40,ss_1v7_m40_low,ff_1v9_105_high
signoff sim crossings/nemsd_crossings.toml offset -j 2 --samples 3 --corner ss_1v7_105,ff_1v7_105,ff_1v9_m40,ss_1v7_m40_low,ff_1v9_105_high
```

Name every crossing in `--corner`, because a row with samples otherwise runs at its first corner only.

## Results

| Crossing | `clkgen` strobe misses, rise after P1A fall / fall after P2D rise (ns) | `cmp_hold` held changes | `offset` sigma and mean, 3 samples (mV) | `loop1` margin, differential / common mode (°) | `loop2` margin, differential / common mode (°) | `settle` error (%), P2D delay (ns) |
|---|---|---|---|---|---|---|
| `ss_1v7_105` | 0, 1.00 / 0.102 | 0 | 4.00, −44.0 | 74.5 / 89.7 | 91.0 / 89.1 | 0.0040, 36.8 |
| `ff_1v7_105` | 0, 0.73 / 0.070 | 0 | 4.10, −51.9 | 79.0 / 89.4 | 86.7 / 88.7 | 0.0031, 23.6 |
| `ff_1v9_m40` | 0, 0.49 / 0.055 | 0 | 3.58, −60.2 | 69.7 / 87.5 | 85.5 / 87.9 | 0.0029, 20.5 |
| `ss_1v7_m40_low` | 0, 0.81 / 0.091 | 0 | 4.09, −58.3 | 63.7 / 85.7 | 89.6 / 88.5 | 0.0038, 23.0 |
| `ff_1v9_105_high` | 0, 0.63 / 0.060 | 0 | 3.99, −43.4 | 79.2 / 89.3 | 87.2 / 88.8 | 0.0016, 35.8 |

Every block works at every crossing and meets the rows of its locked corners there. The smallest margin is the differential loop of OTA1 at slow silicon, low supply, cold and low passives, 63.7° against 60°, where the low capacitors raise the feedback factor and with it the crossover, and the slow, cold devices put the mirror pole lowest. The shortest P2D delay, 20.5 ns at fast silicon, high supply and cold, is still above the 20 ns that OTA1's settling budget assumes.

The `clkgen` runs were made before the tap decoupling of the ladder changed, which does not load STROBE. The `offset` means are those of this bench, in which one comparator kicks S while the taps are decoupled for eight, and only the sigma is judged. The `loop1`, `loop2` and `settle` runs were repeated after OTA1 was sized for offset (a 1 µm input pair and a 1 µm standard-VT mirror) and given its reset switches, on the circuits of commit 6842c89. The other columns come from the earlier runs, on blocks that have not changed since.

The first integrator was run as a schematic here. Its drawn and extracted netlist is judged at the locked corners in `signoff/nemsd_int1.toml`.
