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

| Block | Cell | Contents |
|---|---|---|
| First integrator | `nemsd_int1` | OTA1 with SC CMFB, C1 as 16 units of 125 fF in eight DAC unit subcircuits, Ci1 = 1 pF, switches, SEL gating in kit cells; drawn and extracted |
| Second integrator | `nemsd_int2` | OTA2 with SC CMFB, Cs2 = Ci2, switches |
| Summer | `nemsd_sum` | Cf0, Cf1 (cross-connected), Cf2, reset of S |
| Comparator | `nemsd_cmp` | StrongARM with a signal and a reference pair, SR latch |
| Ladder | `nemsd_ladder` | `res_high_po` ladder with 8 decoupled taps |
| Clock generator | `nemsd_clkgen` | four non-overlapping phases, the delayed enable P2D, and the comparator clock STROBE from a set-reset latch |
| Bias | `nemsd_bias` | mirrors of IBIAS |
| DWA logic | `rtl/nemsd_dwa.sv` | decision flops at P2 rise, ones count, DWA pointer, CODE |

The levels `nemsd_quant` (eight comparators and the ladder), `nemsd_digital` (the logic between `sky130_fd_sc_hd__buf_2` cells) and `nemsd_mod` (everything) are included by the benches.

The comparators strobe just after P1A fall and reset from P2D rise to the next strobe, while the summer holds S at VCM. The logic captures their outputs at P2 rise and computes the count, SEL, CODE and the next pointer from those flops, so SEL and CODE change once a cycle, ahead of P2D. While RST_N is low, both integrators idle with their outputs at VCM and their common-mode feedback preset. The comparator outputs pass straight to SEL, and CODE shows their count, so no output is unknown.

| Port | Direction | Level or use |
|---|---|---|
| VDDA, VDDD | supply | 1.7 to 1.9 V |
| VSS | supply | ground |
| VINP, VINN | input | 0.4 to 1.4 V, ±1.0 V differential full scale |
| VREFP, VREFN, VCM | reference | 1.4, 0.4 and 0.9 V from the reference of the chip |
| IBIAS | bias | 5 µA into the pin |
| CLK | input | 2.56 MHz, 50 % duty |
| RST_N | input | active low |
| CODE[3:0] | output | 0 to 8, held for one cycle from P2 rise |

## Results

The figures below come from one `.ci/run` in a clean clone on 8 cores, at commit 78bc710, whose circuits and benches are those of this commit. The first integrator is the drawn and extracted layout (capacitance only) and every other block is its schematic. The run's `spec/table.md` lists every value. The model, the DWA logic's own bench and flow, and the datasheet are not built yet, so SNDR, supply rejection, model agreement and the logic's rows have no figure.

| Row | Limit | tt_1v8_27 | ss_1v7_m40 | ff_1v9_105 | Status |
|---|---|---|---|---|---|
| DC error at −0.7 FS (`mod`) | ≤ 0.5 %FS | 0.108 | 0.096 | 0.138 | met |
| DC error at 0 and +0.4 FS (`mod`) | ≤ 0.5 %FS | 0.096 and 0.090 | | | met |
| DC error at −0.7 FS with mismatch, 4 samples (`mod`, own row) | ≤ 0.5 %FS | 0.288 to 0.745 | | | missed in 1 sample |
| Start-up (`mod`) | ≤ 32 cycles | 7 | 10 | 8 | met |
| Power (`mod`, 0 FS) | ≤ 0.6 mW | 0.286 | | | met |
| Settling error after turn-on (`settle`, extracted integrator) | ≤ 0.05 % | 0.0013 | 0.013, and 0.0049 at 105 °C | 0.0014 | met |
| OTA1 phase margin, differential and common mode (`loop1`, schematic core) | ≥ 60 and ≥ 45° | 92.6 and 89.8 | 84.1 and 89.1 | 87.8 and 89.2 | met |
| OTA2 phase margin, differential and common mode (`loop2`) | ≥ 60 and ≥ 45° | 87.9 and 88.2 | 91.7 and 89.8 | 85.7 and 88.5 | met |
| Comparator offset sigma, 30 samples (`offset`) | ≤ 12 mV | 4.93 | 5.50 | 4.55 | met |
| Strobe outside its window (`clkgen`, own row) | 0 cycles | 0 | 0 | 0 | met |
| Held decision changed by the reset (`cmp_hold`, own row) | 0 | 0 | 0 | 0 | met |
| SEL count at the DAC enable against CODE (`mod`, own rows) | 0 cycles | 0 at −0.7, 0 and +0.4 FS | 0 | 0 | met |
| SEL window against the DWA pointer (`mod`, own row) | 0 cycles | 0 | 0 | 0 | met |
| Code more than one step from what S and the taps give (`mod`, own row) | 0 cycles | 0 | 0 | 0 | met |
| Common mode of S at the strobe from cycle 2 (`mod`, own row) | ≤ 90 mV | 73.2 | 100.1 | 64.7 | missed at ss |

The DC error with mismatch follows OTA1's input-referred offset, which `mod` reads from the integrator's summing nodes (`int1_offset_mv`): −5.8 to +4.6 mV over the four samples, moving the averaged code by about 1.1 times that in % FS. That is the case that review row C3 foresaw, and it needs the offset near 1.3 mV sigma. The row stays open in `signoff/pending`.

In that run the common mode of S sat 258 mV below and then 100 mV above VCM at ss_1v7_m40 in the first two cycles after power-up, because OTA1 ran through the supply ramp with its common-mode feedback unset. Both integrators now idle through reset with their common-mode feedback and OTA1's summing nodes preset, so the loop starts from its working charge. The `mod` figures below come from `signoff sim` runs on the current circuits, with the extracted integrator, and not from a `.ci/run`.

| Row | Limit | tt_1v8_27 | ss_1v7_m40 | ff_1v9_105 |
|---|---|---|---|---|
| Common mode of S at the strobe from cycle 2 | ≤ 90 mV | 11.8 | 4.9 | 20.3 |
| DC error at −0.7 FS | ≤ 0.5 %FS | 0.096 | 0.078 | 0.114 |
| DC error at 0 and +0.4 FS | ≤ 0.5 %FS | 0.078 and 0.060 | | |
| Start-up | ≤ 32 cycles | 4 | 3 | 4 |
| Power at 0 FS | ≤ 0.6 mW | 0.279 | | |
| SEL count against CODE, DWA window, quantizer misses | 0 cycles | 0 | 0 | 0 |

`loop1` opens OTA1's loop inside `nemsd_int1_core`, which the flat extracted netlist does not have, so its margins are those of the schematic core with the extracted cell beside it. The settling row of `signoff/nemsd_int1.toml` runs the same `settle` deck on the extracted integrator with the next stages as schematics. In the same `.ci/run` it gave 0.0013 % at tt_1v8_27, 0.013 % at ss_1v7_m40 and 0.0014 % at ff_1v9_105, and that configuration ended in SIGNOFF PASS, its planted fault (an open C1 top plate) caught by LVS. The modulator configuration ended in SIGNOFF FAIL on the common mode of S at ss_1v7_m40, which was then added to `signoff/pending`. A second `.ci/run` in a clean clone, at commit 56c5d74 with that pending list, gave the same figures and ended in SIGNOFF OPEN for the modulator and SIGNOFF PASS for the first integrator, so the rows left unmet are those two and the rows whose benches come later.

### Behavioural model

The model in `model/` runs the loop one cycle at a time as built, with every parameter measured on transistors at the same corner and mismatch sample. `benches/model_params.py` simulates the blocks through the corner's models and netlists (the extracted first integrator among them) and writes one parameter file, and the `model` bench then prints `sndr_db` at −3 dBFS and 1 kHz, `psrr_db` for a 10 mV tone on VDDA, and the error budget of each effect against the 25 µV rms in-band noise of the nemsd specification. Noise figures come from `.noise` and are estimates, because ngspice has no periodic noise analysis. `doc/model.md` describes the effects, the spectrum and the tests. You run it at one corner with `make model CORNER=ss_1v7_m40 FIN=1k AMP=-3`.

`mod` runs the same parameter benches after its transient and prints `model_error_pct`, the distance between the model's sinc²-averaged code and the transistors' code at the same input and corner, with the noise effects off because the transient has none.

### DWA logic

`benches/dwa_sim.py` runs two Icarus testbenches in `tests/dwa/`. The first drives `rtl/nemsd_dwa.sv` with the thermometer sequence of `tests/cases/dwa_therm.txt` (bubbles, every count, long runs that wrap the pointer, and a reset in the middle) and compares SEL, CODE and the pointer with `model/dwa.py` in every cycle. The second powers up without reset, asserts reset between clock edges and counts unknown output bits from then on. `benches/dwa_flow.py` runs the kit's stock OpenROAD flow (sky130hd) on the logic with the constraints of `flow/constraint.sdc`, at the slow and fast Liberty corners with a 5 % derate, and prints setup and hold slack, route violations and power.

The constraints come from the analog side. The comparator outputs are valid 11.75 ns less 1.30 ns ahead of P2 rise at the slowest corner and crossing measured, less a margin of 3 ns. SEL is due by the least P2D delay (20.5 ns, fast silicon, high supply and cold) less the 0.47 ns of SEL gating in the first integrator. Hold is checked from P2D rise, the earliest time a comparator output can move. The comment block of the SDC file names the runs behind each figure.

### Reading a modulator run

`mod` prints one line a cycle with CODE, the count of SEL lines high at the DAC enable, the code that the tap voltages at the strobe give for S, S itself, its common mode and x1, and then its figures. The figures that show the run can be trusted are `dac_code_mismatches` and `dwa_sequence_errors` (both 0 in every run above), `reissued_bits` (the SEL and CODE bits that the `d_cosim` wrapper had to drive again, 0 in every run above) and `cosim_time_reversals` (the Icarus shim's reports of a rejected step, 106 at ss_1v7_m40 and none elsewhere, all about 1.4 ns after P2 rise, with no bit lost). `int1_cm_offset_mv` and `int2_cm_offset_mv` give each integrator's output common mode against VCM at the end of its phase, −23 to −42 mV for OTA1 and −14 to +23 mV for OTA2.

With RST_N held for 16 cycles (`make mod CORNER=ss_1v7_m40 RESET=16`), both integrators idle through the hold, so x1 stays within 2 mV of zero and the common mode of S within 1 mV of VCM, while the comparator outputs pass straight to SEL. After release x1 stayed within one step (0.25 V) from the first cycle (`recovery_cycles = 0`), no cycle missed its quantizer code, and the DC error was 0.084 % FS. On the circuits of commit 56c5d74, where the loop ran through the hold, x1 swung up to 0.83 V while both integrators came out of power-up. `make mod` exits non-zero there and in every run, because `signoff sim` counts the model-agreement row, whose figure does not exist yet.

### First-integrator layout

`make core` draws `nemsd_int1` with `layout/nemsd_int1.py` (gdstk), from device layouts written by Magic's SKY130 generators and the kit's standard cells for the SEL gating and phase logic. The MIM array holds C1 and Ci1 as 16 + 16 units of 125 fF in a common-centroid row, with the four CMFB capacitors at its end and a ring of dummy units tied to VSS. The input pair is interdigitated with a dummy at each end. The summing nodes and the C1 top plates run on the top tracks of the wiring channel between VSS shields. The cell is 524.1 µm × 62.5 µm with the reset switches. `signoff run signoff/nemsd_int1.toml` found no DRC error in KLayout's deck or Magic, LVS matched, its planted fault was caught, and extraction gave 3356 fF of wiring capacitance. The extracted integrator settled to 0.00098 % at tt_1v8_27, 0.0132 % at ss_1v7_m40 and 0.00089 % at ff_1v9_105.

![nemsd_int1 layout](doc/nemsd_int1_layout.png)

The picture is written by `make layout-png` (`layout/png.py`).

### Run times

| Bench | Runs in `.ci/run` | CPU minutes | Longest run (minutes) |
|---|---|---|---|
| `mod` | 9 (three corners, two more inputs, four mismatch samples) | 195 | 31.5 |
| `settle` | 4 | 44 | 11.6 |
| `offset` | 90 | 16 | 0.2 |
| `cmp_hold` | 3 | 11 | 3.9 |
| `clkgen` | 3 | 6 | 2.1 |
| `loop1`, `loop2` | 6 | 2 | 0.4 |

Each run uses one thread, and the CPU minutes are the runs' wall times with eight running at once. The nominal `mod` runs took 13.6 to 15.8 minutes and the mismatch samples 29 to 31.5 minutes, so row R7 of the design review (15 minutes a `mod` run) is not met and stays listed. The whole `.ci/run` took 50 minutes on 8 cores, with about 326 CPU minutes of simulation, the planted comparator fault's 90 `offset` reruns included.

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its `d_cosim` Icarus library, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (with `openroad` and `yosys`) and `signoff`, the project's sign-off command, and Python 3 with `venv`. The Makefile makes `build/venv` from `requirements.txt` (numpy, scipy, pytest, gdstk, matplotlib) on first use, so the two commands below need nothing else. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

`make mod` runs the whole modulator on transistors at the typical corner with a DC input of −0.7 FS and prints every cycle and the figures. Set `CORNER`, `VIN` and `RESET` (cycles with RST_N held, 0.25 by default) to choose others, for example `make mod CORNER=ss_1v7_m40 VIN=0.4`.

`make check` is the test command. It builds the gm/ID tables, the device sizes, the logic and the first integrator's layout, runs the Python tests, then `signoff run` on every configuration in `signoff/`: `nemsd.toml` (the modulator, the model and the logic, kind models) and `nemsd_int1.toml` (the drawn first integrator, kind analog). `.ci/run` calls it and requires a verdict of PASS or OPEN from each. `make datasheet` then builds `doc/datasheet.md` and its plots from that run.

`make model CORNER=ss_1v7_m40 FIN=1k AMP=-3` measures the model's parameters at one corner and prints SNDR, supply rejection and the budget. `make dwa` runs the logic's testbenches and `make flow` its OpenROAD flow.

Other targets are `make gmid`, `make size` (writes `cells/sizes.spice` from `sizing/*.csv`; in CI it writes only `build/size/sizes.spice`, which signoff compares with the committed copy), `make rtl`, `make core` (draws `build/layout/nemsd_int1.gds`), `make layout-png` (its picture in `doc/`), `make pex` (extracts it and runs `settle` on the extracted netlist at `CORNER`), and `make settle`, `make loop1`, `make loop2`, `make offset`, `make clkgen` and `make cmp_hold` for one bench at `CORNER`. The crossings of supply, temperature and passives are run by hand from `crossings/nemsd_crossings.toml`, as `doc/crossings.md` describes.
