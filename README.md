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

## Results

OTA1's mirror is now chopped at fs/2, and no whole `.ci/run` of the chopped design has finished yet. The figures below come from three sets of runs, named in the last column:

- **A**: `signoff sim` runs of the chopped schematic at commit 36dcc37 (the first integrator as a schematic).
- **B**: `signoff sim` runs of the `model` bench and of `mod`'s model comparison on the chopped schematic with the settled parameter decks, at commits ed6939f and 551c15e.
- **C**: the clean-clone `.ci/run` of commit b1fcc7b, with the chopped first integrator drawn and extracted (capacitance only), as far as it had run when these figures were copied.

Rows of blocks that did not change (comparators, ladder, second integrator, DWA logic) keep the figures of the `.ci/run` of commit 5be9a15 (run **D**).

| Row | Limit | tt_1v8_27 | ss_1v7_m40 | ff_1v9_105 | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| SNDR at −3 dBFS, 1 kHz (`model`), without mismatch | ≥ 86 dB | 91.5 to 91.9 | 93.4 | 90.3 | model, schematic parameters | B | met on the schematic, open on the extracted cell |
| SNDR in mismatch samples (`model`) | ≥ 86 dB | sample 1: no figure | | sample 1: 90.4 | model | B | open |
| Supply rejection, 10 mV at 1 kHz (`model`) | ≥ 60 dB | 96.7, sample 1: no figure | | sample 1: 64.9 | model | B | open |
| Model against transistors, −0.7 FS (`mod`) | ≤ 0.2 %FS | 0.018 | | 0.024 | model and schematic | B | met on the schematic, open on the extracted cell |
| DC error at −0.7 FS (`mod`) | ≤ 0.5 %FS | 0.090 | 0.072 | 0.108 | extracted | C | met |
| DC error at 0 and +0.4 FS (`mod`) | ≤ 0.5 %FS | 0.072 and 0.060 | | | extracted | C | met |
| DC error at −0.7 FS with mismatch (`mod`, own row) | ≤ 0.5 %FS | sample 1: 0.090 | | | schematic | A | met where run |
| Start-up (`mod`) | ≤ 32 cycles | 4 | 3 | 4 | extracted | C | met |
| Power at 0 FS (`mod`) | ≤ 0.6 mW | 0.272 | | | extracted | C | met |
| SEL count against CODE, quantizer misses (`mod`, own rows) | 0 cycles | 0 at −0.7, 0 and +0.4 FS | 0 | 0 | extracted | C | met |
| Settling after turn-on (`settle`) | ≤ 0.05 % | 0.00045 | 0.0239 | 0.0052 | extracted | C | met |
| Settling at ss, 1.7 V, 105 °C (`settle`, own row) | ≤ 0.05 % | | 0.0090 | | schematic | A | met |
| OTA1 phase margin, differential and common mode, worse chopper state (`loop1`) | ≥ 60 and ≥ 45° | 71.1 and 88.5 | 65.3 and 87.2 | 74.8 and 88.8 | schematic core | C, A | met |
| OTA2 phase margin, differential and common mode (`loop2`) | ≥ 60 and ≥ 45° | 87.7 and 88.2 | 91.3 and 89.7 | 85.7 and 88.5 | schematic | C, D | met |
| Chopper clock toggling once inside P1 (`clkgen`, own row) | 0 cycles | 0 | 0 | 0 | schematic | A | met |
| Comparator offset sigma, 30 samples (`offset`) | ≤ 12 mV | 4.93 | 5.50 | 4.55 | schematic | D | met |
| OTA1 offset sigma, mean of both chopper states, 30 samples (`int1_offset`, own row) | ≤ 1.1 mV | 1.22 | | | schematic | A | missed, out of reach |
| DWA logic against the model, unknown outputs (`dwa_sim`) | 0 | 0 and 0 | | | logic | D | met |
| DWA setup and hold slack, route violations (`dwa_flow`) | ≥ 0 ns, 0 | 7.12 ns (slow), 0.36 ns (fast), 0 | | | logic, routed | D | met |

The worst SNDR without mismatch is 90.3 dB at ff_1v9_105, where the model's budget (run B, in-band power against the 6.3e-10 V² of the nemsd specification) is:

| Effect | In-band power (V²) | Share of the budget |
|---|---|---|
| kT/C of C1 | 1.95e-10 | 31.0 % |
| OTA1 unchopped noise (`.noise` estimate) | 2.18e-11 | 3.5 % |
| int1 input-charge curve | 7.45e-12 | 1.2 % |
| OTA1 chopped noise (`.noise` estimate) | 6.93e-12 | 1.1 % |
| supply coupling | 5.93e-12 | 0.9 % |
| comparator thresholds | 2.12e-12 | 0.3 % |
| all effects together | 2.41e-10 | 38.3 % |

The chopper moved OTA1's in-band noise from 1.04e-9 V² to 2.1e-11 V² plus 7.4e-12 V² of chopped noise at ff_1v9_105 (`.noise` estimates). The `.noise` figure leaves out OTA1's wideband thermal noise folded by sampling, so these SNDR figures are likely optimistic by that term. In mismatch sample 1 at tt_1v8_27 the parameter bench stops, because the supply coefficient alternates with the chopper state there and two pairs of cycles at u = −0.75 V disagree by more than the bench accepts (review row N3). In the clean-clone run of commit b1fcc7b, with the first integrator drawn and extracted, OTA1's output common mode settled 17 to 25 mV above VCM in the int1 deck (samples 2 and 3 at tt_1v8_27), and the deck's 10 mV check stopped the parameter bench, so the model rows (SNDR, supply rejection, model agreement and the typical SNDR row of the planted Ci1 fault) are expected to have no value with the extracted cell. These rows therefore stay in `signoff/pending` until a whole run gives every sample a figure. OTA1's offset is still over its own row, because the input pair is not chopped (three attempts in `doc/attempts`).

In the chopped `mod` run of mismatch sample 1 at tt_1v8_27 (run A), OTA1's summing node alternated between +0.8 and −2.35 mV and x1's step between +4.8 and −6.8 mV, about 3.6 times the chopped offset, as review row K3 predicts. In that run CH missed its toggle in 7 of 160 cycles (review row K7).

## Design

| Block | Cell | Contents |
|---|---|---|
| First integrator | `nemsd_int1` | OTA1 with its mirror chopped at fs/2 and SC CMFB, C1 as 16 units of 125 fF in eight DAC unit subcircuits, Ci1 = 1 pF, one 125 fF load on each output, switches, SEL gating in kit cells; drawn and extracted |
| Second integrator | `nemsd_int2` | OTA2 with SC CMFB, Cs2 = Ci2, switches |
| Summer | `nemsd_sum` | Cf0, Cf1 (cross-connected), Cf2, reset of S |
| Comparator | `nemsd_cmp` | StrongARM with a signal and a reference pair, SR latch |
| Ladder | `nemsd_ladder` | `res_high_po` ladder with 8 decoupled taps |
| Clock generator | `nemsd_clkgen` | four non-overlapping phases, the delayed enable P2D, the comparator clock STROBE from a set-reset latch, and the chopper clock CH, CHB from one kit flop |
| Bias | `nemsd_bias` | mirrors of IBIAS |
| DWA logic | `rtl/nemsd_dwa.sv` | decision flops at P2 rise, ones count, DWA pointer, CODE |

The levels `nemsd_quant` (eight comparators and the ladder), `nemsd_digital` (the logic between `sky130_fd_sc_hd__buf_2` cells) and `nemsd_mod` (everything) are included by the benches.

OTA1's mirror diodes, their cascodes and the sinks sit between two choppers, one at the drains of the input pair and one at the sink drains, so their offset and flicker noise move to fs/2 (1.28 MHz). The chopper clock CH toggles 3.5 to 7.4 ns after P1 rises, while OTA1 is off, and is held low while RST_N is low. The input pair, the PMOS sources, the output cascodes and the CMFB are not chopped, so the pair's offset still reaches the DC code.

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

### Behavioural model

The model in `model/` runs the loop one cycle at a time as built, with every parameter measured on transistors at the same corner and mismatch sample. `benches/model_params.py` simulates the blocks through the corner's models and netlists (the extracted first integrator among them) and writes one parameter file, and the `model` bench then prints `sndr_db` at −3 dBFS and 1 kHz, `psrr_db` for a 10 mV tone on VDDA, and the error budget of each effect against the 25 µV rms in-band noise of the nemsd specification. Noise figures come from `.noise` and are estimates, because ngspice has no periodic noise analysis. OTA1's noise is split by device: the devices between the choppers count at their density near 1.28 MHz, the others over 39 Hz to 10 kHz. The chopped part of OTA1's offset is applied at the summing node with the sign of CH each cycle, and the supply coefficient is measured at five inputs so that a supply tone also modulates the gain. Every int1 and int2 deck starts with RST_N low and uses no cycle before the amplifier's output common mode has settled. `doc/model.md` describes the effects, the spectrum and the tests. You run it at one corner with `make model CORNER=ss_1v7_m40 FIN=1k AMP=-3`.

`mod` runs the same parameter benches after its transient and prints `model_error_pct`, the distance between the model's sinc²-averaged code and the transistors' code at the same input and corner, with the noise effects off because the transient has none.

### DWA logic

`benches/dwa_sim.py` runs two Icarus testbenches in `tests/dwa/`. The first drives `rtl/nemsd_dwa.sv` with the thermometer sequence of `tests/cases/dwa_therm.txt` (bubbles, every count, long runs that wrap the pointer, and a reset in the middle) and compares SEL, CODE and the pointer with `model/dwa.py` in every cycle. The second powers up without reset, asserts reset between clock edges and counts unknown output bits from then on. `benches/dwa_flow.py` runs the kit's stock OpenROAD flow (sky130hd) on the logic with the constraints of `flow/constraint.sdc`, at the slow and fast Liberty corners with a 5 % derate, and prints setup and hold slack, route violations and power.

The constraints come from the analog side. The comparator outputs are valid 11.75 ns less 1.30 ns ahead of P2 rise at the slowest corner and crossing measured, less a margin of 3 ns. SEL is due by the least P2D delay (20.5 ns, fast silicon, high supply and cold) less the 0.47 ns of SEL gating in the first integrator. Hold is checked from P2D rise, the earliest time a comparator output can move. The comment block of the SDC file names the runs behind each figure.

### Reading a modulator run

`mod` prints one line a cycle with CODE, the count of SEL lines high at the DAC enable, the code that the tap voltages at the strobe give for S, S itself, its common mode and x1, and then its figures. The figures that show the run can be trusted are `dac_code_mismatches` and `dwa_sequence_errors` (0 in every run of the table), `reissued_bits` (the SEL and CODE bits that the `d_cosim` wrapper had to drive again: 2 at ss_1v7_m40 and 0 elsewhere) and `cosim_time_reversals` (the Icarus shim's reports of a rejected step: 114 at ss_1v7_m40 and 0 elsewhere, with no bit lost). `int1_cm_offset_mv` and `int2_cm_offset_mv` give each integrator's output common mode against VCM at the end of its phase, −1.3 to −6.6 mV for OTA1 and −13.9 to +23.2 mV for OTA2. After its transient, a nominal run also measures the model's parameters on the same netlists and prints the model's codes and `model_error_pct`.

With RST_N held for 16 cycles (`make mod CORNER=ss_1v7_m40 RESET=16`, on the circuits of commit 6842c89), both integrators idle through the hold, so x1 stays at zero and S at VCM, while the comparator outputs pass straight to SEL. After release the start-up took 3 cycles, no cycle missed its quantizer code, the common mode of S stayed within 14.7 mV of VCM and the DC error was 0.078 % FS. `recovery_cycles` read 128 there, because it counts until x1 stays within one step (0.25 V) to the end of the run and one late cycle stepped just outside. `make mod` exits non-zero while a row that it prints is missed, which is the case for the model-agreement row at ff_1v9_105.

### First-integrator layout

`make core` draws `nemsd_int1` with `layout/nemsd_int1.py` (gdstk), from device layouts written by Magic's SKY130 generators and the kit's standard cells for the SEL gating and phase logic. The MIM array holds C1 and Ci1 as 16 + 16 units of 125 fF in a common-centroid row, with the four CMFB capacitors and the two output loads at its end and a ring of dummy units tied to VSS. The input pair is interdigitated in fingers with a dummy at each end, the four input chopper switches sit beside it, and the four output chopper switches sit between the two sinks, each chopper with its straight switches outside its crossed ones. The summing nodes and the C1 top plates run on the top tracks of the wiring channel between VSS shields. The cell is 611.1 µm × 62.6 µm (38253 µm²). `signoff run signoff/nemsd_int1.toml` in the `.ci/run` of commit 5be9a15 found no DRC error in KLayout's deck or Magic, and LVS matched. The extracted integrator settled to 0.00005 % at tt_1v8_27, 0.0136 % at ss_1v7_m40 and 0.0035 % at ff_1v9_105, its planted fault (an open C1 top plate) was caught, and the configuration ended in SIGNOFF PASS. In the `.ci/run` of commit 6842c89, on the same cell, extraction gave 3656 fF of wiring capacitance.

![nemsd_int1 layout](doc/nemsd_int1_layout.png)

The picture is written by `make layout-png` (`layout/png.py`).

### Run times

| Bench | Runs in the `.ci/run` of commit 5be9a15 | Minutes of one thread | Longest run (minutes) |
|---|---|---|---|
| `mod` | 9 (three corners, two more inputs, four mismatch samples) | 205 | 29.6 |
| `model` | 12 (4 samples at three corners), and 12 more for the planted Ci1 fault | 109, and 20 minutes of wall time for the fault | 10.1 |
| `settle` | 4 | 78 | 21.2 |
| `offset` | 90, and 90 more for the planted comparator fault | 17 | 0.3 |
| `clkgen` | 3 | 9 | 2.9 |
| `dwa_flow` | 1 | 1.8 | 1.8 |
| `loop1`, `loop2`, `int1_offset`, `dwa_sim` | 37 | 3 | 0.5 |

Each run uses one thread, and the minutes are each run's wall time with up to eight running at once, read from the times of its files. These times are those of the unchopped design. Since then the planted Ci1 fault reruns one `model` run at tt_1v8_27 (own row sndr_typical) instead of twelve, and `settle` lets its tolerances set the time step (10 ns at most), which took one run from 22 to 10 minutes. The settled parameter benches take longer, 10 to 14 CPU minutes a run against 5 to 10, so a nominal `mod` run with its model comparison can take 30 to 45 minutes under load, and row R7 of the design review (15 minutes a `mod` run) is still not met. No whole `.ci/run` of the chopped design has been timed yet.

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its `d_cosim` Icarus library, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (with `openroad` and `yosys`) and `signoff`, the project's sign-off command, and Python 3 with `venv`. The Makefile makes `build/venv` from `requirements.txt` (numpy, scipy, pytest, gdstk, matplotlib) on first use, so the two commands below need nothing else. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

`make mod` runs the whole modulator on transistors at the typical corner with a DC input of −0.7 FS and prints every cycle and the figures. Set `CORNER`, `VIN` and `RESET` (cycles with RST_N held, 0.25 by default) to choose others, for example `make mod CORNER=ss_1v7_m40 VIN=0.4`.

`make check` is the test command. It builds the gm/ID tables, the device sizes, the logic and the first integrator's layout, runs the Python tests, then `signoff run` on every configuration in `signoff/`: `nemsd.toml` (the modulator, the model and the logic, kind models) and `nemsd_int1.toml` (the drawn first integrator, kind analog). `.ci/run` calls it and requires a verdict of PASS or OPEN from each. `make datasheet` then builds `doc/datasheet.md` and its plots from that run.

`make model CORNER=ss_1v7_m40 FIN=1k AMP=-3` measures the model's parameters at one corner and prints SNDR, supply rejection and the budget. `make dwa` runs the logic's testbenches and `make flow` its OpenROAD flow.

Other targets are `make gmid`, `make size` (writes `cells/sizes.spice` from `sizing/*.csv`; in CI it writes only `build/size/sizes.spice`, which signoff compares with the committed copy), `make rtl`, `make core` (draws `build/layout/nemsd_int1.gds`), `make layout-png` (its picture in `doc/`), `make pex` (extracts it and runs `settle` on the extracted netlist at `CORNER`), and `make settle`, `make loop1`, `make loop2`, `make offset`, `make clkgen` and `make cmp_hold` for one bench at `CORNER`. The crossings of supply, temperature and passives are run by hand from `crossings/nemsd_crossings.toml`, as `doc/crossings.md` describes.
