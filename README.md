# nemsd

nemsd is a second-order, 9-level, feedforward switched-capacitor delta-sigma modulator for SKY130. It converts a ±1.0 V differential input at 2.56 MS/s, and with an oversampling ratio of 128 it aims at 86 dB SNDR in a 10 kHz band. It runs from 1.7 to 1.9 V over −40 to 105 °C. Both integrator amplifiers are switched off in their idle phase, so no switch needs a bootstrapped gate, and the idle outputs are held at VCM. The IP is meant for the vibration and strain channels of an industrial sensor interface.

```
          VINP/VINN
     ┌───────┬───────────────────────────────┐
     │       │                               │ Cf0
     │   ┌───▼───┐  x1  ┌───────┐  x2        │
     │   │ int1  ├──┬──►│ int2  ├──┬─────► summer ──S──► quant (8 StrongARM, ladder)
     │   │ OTA1  │  │   │ OTA2  │  │  Cf2    ▲                     │ D7..D0
     │   └───▲───┘  │   └───────┘  │         │ Cf1 (crossed)       ▼
     │       │ SEL  └──────────────┼─────────┘              buf_2 ─► DWA logic (d_cosim) ─► buf_2
     │       └─────────────────────┼───────────────────────────────────── SEL7..SEL0 ◄─┘   CODE3..0
     │   clkgen: P1 P1A P2 P2A P2D STROBE     bias: IBIAS ─► VBP1 VBP2
```

## Ports

The levels are those that the project's benches drive. The bias mirrors are sized for 5 µA into IBIAS, and the settling and power rows were judged at that current.

| Port | Direction | Level |
|---|---|---|
| VDDA | supply | 1.7 to 1.9 V |
| VDDD | supply | 1.7 to 1.9 V, for the logic and its buffer cells |
| VSS | ground | 0 V |
| VINP, VINN | input | ±1.0 V differential about VCM |
| VREFP | input | 1.4 V |
| VREFN | input | 0.4 V |
| VCM | input | 0.9 V |
| IBIAS | input | 5 µA into the pin |
| CLK | input | 2.56 MHz, 50 % duty, 0 to VDDA |
| RST_N | input | active low, 0 to VDDD |
| CODE[3:0] | output | 0 to 8, one value a cycle, 0 to VDDD |

## Results

The figures come from the clean-clone `.ci/run` of commit 8187f3d (run **G**), with the locked limits beside the clone, with the chopped first integrator drawn and extracted (capacitance only) in every modulator, settling and parameter bench. Its modulator configuration ended in SIGNOFF OPEN, with every failing row listed in `signoff/pending`, and the first-integrator configuration in SIGNOFF PASS.

| Row | Limit | tt_1v8_27 | ss_1v7_m40 | ff_1v9_105 | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| SNDR at −3 dBFS, 1 kHz (`model`), without mismatch | ≥ 86 dB | no figure | | | model, extracted parameters | G | open |
| SNDR in mismatch samples (`model`) | ≥ 86 dB | no figure | no figure | sample 4: 81.6, others no figure | model | G | missed, open |
| Supply rejection, 10 mV at 1 kHz (`model`) | ≥ 60 dB | no figure | no figure | sample 4: 69.1 | model | G | open |
| Model against transistors, −0.7 FS (`mod`) | ≤ 0.2 %FS | no figure | no figure | 0.102 | model and extracted | G | open |
| DC error at −0.7 FS (`mod`) | ≤ 0.5 %FS | 0.084 | 0.072 | 0.108 | extracted | G | met |
| DC error at 0 and +0.4 FS (`mod`) | ≤ 0.5 %FS | 0.072 and 0.066 | | | extracted | G | met |
| DC error at −0.7 FS with mismatch, 4 samples (`mod`, own row) | ≤ 0.5 %FS | 0.060 to 0.282 | | | extracted | G | met |
| Start-up (`mod`) | ≤ 32 cycles | 5 | 4 | 5 | extracted | G | met |
| Power at 0 FS (`mod`) | ≤ 0.6 mW | 0.270 | | | extracted | G | met |
| SEL count against CODE, DWA window, quantizer misses (`mod`, own rows) | 0 cycles | 0 at −0.7, 0 and +0.4 FS | 0 | 0 | extracted | G | met |
| Chopper state alternating in every cycle (`mod`, own row) | 0 cycles | 13 | 15 | 24 | extracted | G | missed, open |
| Settling after turn-on (`settle`) | ≤ 0.05 % | 0.00015 | 0.0222 | 0.0049 | extracted | G | met |
| Settling at ss, 1.7 V, 105 °C (`settle`, own row) | ≤ 0.05 % | | 0.0115 | | extracted | G | met |
| OTA1 phase margin, differential and common mode, worse chopper state (`loop1`) | ≥ 60 and ≥ 45° | 71.1 and 87.1 | 65.3 and 84.0 | 74.7 and 87.8 | schematic core | G | met |
| OTA2 phase margin, differential and common mode (`loop2`) | ≥ 60 and ≥ 45° | 87.7 and 88.2 | 91.1 and 89.6 | 85.6 and 88.5 | schematic | G | met |
| Chopper clock, strobe, comparator hold (`clkgen`, `cmp_hold`, own rows) | 0 | 0 | 0 | 0 | schematic | G | met |
| Least STROBE rise to P2 rise, latest comparator output after STROBE (`cmp_hold`, own rows) | ≥ 6.59 and ≤ 1.30 ns | 8.86 and 0.94 | 12.28 and 1.19 | 6.89 and 0.77 | schematic | G | met |
| Comparator offset sigma at the upper outer threshold (T7 against T0), 30 samples (`offset`) | ≤ 12 mV | 7.10 (mean +13.8) | 7.59 (mean +11.4) | 6.30 (mean −2.8) | schematic | G | met |
| OTA1 offset sigma, mean of both chopper states, 30 samples (`int1_offset`, own row) | ≤ 1.1 mV | 1.225 | | | schematic | G | missed, out of reach |
| DWA logic against the model, unknown outputs (`dwa_sim`) | 0 | 0 and 0 | | | logic | G | met |
| DWA setup and hold slack, route violations (`dwa_flow`) | ≥ 0 ns, 0 | 1.94 ns (slow), 0.35 ns (fast), 0 | | | logic, routed | G | met |

The model rows have no figure in most runs, because the parameter bench refuses a run in which OTA1's output common mode leaves VCM by more than 10 mV in a used cycle. The drawn cell first sat 13 to 24 mV high. Fingers of one width for the current sources, a shielded channel for the output source drains, the CMFB gate between the outputs and half of each output's current under common-mode control took it to −0.1 to 4.7 mV in the nominal `mod` runs (0.7 to 11.7 mV in the four mismatch samples), but in the int1 deck of the parameter bench it still leaves VCM by up to 22.4 mV at tt_1v8_27, 17.9 mV at ff_1v9_105 and 34.3 mV at ss_1v7_m40, and it depends on when the deck flips CH (review row N8). The one SNDR figure, 81.6 dB in mismatch sample 4 at ff_1v9_105, is set by the first integrator's input curve, which sat 75.6 µV from a straight line in that sample. Whether that curve is the chopper ripple of the steps or a real nonlinearity has not been found. OTA1's offset is still over its own row, because the input pair is not chopped (three attempts in `doc/attempts`).

The two capture timing rows hold `cmp_hold` to the STROBE-to-P2 interval and the comparator delay that the logic's timing constraints assume for the comparator decisions. Both values also cover the runs at the crossings of `doc/crossings.md`.

The kit flop that makes CH missed its toggle in 13 to 24 of 160 cycles of every nominal `mod` run, which its own bench with 0.5 ns steps does not show (review row K7).

![nemsd_int1 layout](doc/nemsd_int1_layout.png)

The picture is written by `make layout-png` (`layout/png.py`).

### Run times

| Bench | Runs in run G | Minutes of one thread | Longest run (minutes) |
|---|---|---|---|
| `mod` | 9 (three corners, two more inputs, four mismatch samples) | 194 | 29 |
| `model` | 13 (4 samples at three corners, and the typical corner) | 63 | 9 |
| `settle` | 4 | 36 | 11 |
| `offset` | 90 | 12 | 0.2 |
| `cmp_hold` | 3 | 12 | 4 |
| `clkgen` | 3 | 8 | 2.9 |
| `loop1`, `loop2`, `int1_offset`, `dwa_sim`, `dwa_flow` | 38 | 8 | 2.6 |

The minutes are each run's wall time with up to eight running at once, read from the times of its files. Run G took 54 minutes of wall time and 349 CPU minutes (user and system time from `/usr/bin/time`) on 8 cores: `make check` 3243 s, of which the modulator's spec group took 2781 s and its planted faults 369 s, with the first-integrator configuration beside them. The same benches took 43 minutes and 285 CPU minutes in the clean-clone run of commit 7f9eaea on the same machine, so the times vary by about a fifth from run to run. Run G is over the 45 minutes of the plan, and both runs are over the 240 CPU minutes that a machine with 2 cores can give in the 120 minutes of a CI run. Twelve of the thirteen `model` runs were stopped by the common-mode check after their first deck, so the run will grow once the model rows give figures.

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its `d_cosim` Icarus library, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (with `openroad` and `yosys`) and `signoff`, the project's sign-off command, and Python 3 with `venv`. The Makefile makes `build/venv` from `requirements.txt` (numpy, scipy, pytest, gdstk, matplotlib) on first use, so the two commands below need nothing else. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

`make mod` runs the whole modulator on transistors at the typical corner with a DC input of −0.7 FS and prints every cycle and the figures. Set `CORNER`, `VIN` and `RESET` (cycles with RST_N held, 0.25 by default) to choose others, for example `make mod CORNER=ss_1v7_m40 VIN=0.4`.

`make check` is the test command. It builds the gm/ID tables, the device sizes, the logic and the first integrator's layout, runs the Python tests, then `signoff run` on every configuration in `signoff/`: `nemsd.toml` (the modulator, the model and the logic, kind models) and `nemsd_int1.toml` (the drawn first integrator, kind analog). `.ci/run` calls it and requires a verdict of PASS or OPEN from each. `make datasheet` then builds `doc/datasheet.md` and its plots from that run.

`make model CORNER=ss_1v7_m40 FIN=1k AMP=-3` measures the model's parameters at one corner and prints SNDR, supply rejection and the budget. `make dwa` runs the logic's testbenches and `make flow` its OpenROAD flow.

Other targets are `make gmid`, `make size` (writes `cells/sizes.spice` from `sizing/*.csv`; in CI it writes only `build/size/sizes.spice`, which signoff compares with the committed copy), `make rtl`, `make core` (draws `build/layout/nemsd_int1.gds`), `make layout-png` (its picture in `doc/`), `make pex` (extracts it and runs `settle` on the extracted netlist at `CORNER`), and `make settle`, `make loop1`, `make loop2`, `make offset`, `make clkgen` and `make cmp_hold` for one bench at `CORNER`. The crossings of supply, temperature and passives are run by hand from `crossings/nemsd_crossings.toml`, as `doc/crossings.md` describes.
