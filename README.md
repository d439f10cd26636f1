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

The comparators strobe just after P1A fall and reset from P2D rise to the next strobe, while the summer holds S at VCM. The logic captures their outputs at P2 rise and computes the count, SEL, CODE and the next pointer from those flops, so SEL and CODE change once a cycle, ahead of P2D. While RST_N is low the comparator outputs pass straight to SEL and CODE shows their count, so the loop stays closed and no output is unknown.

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

Every figure below is from the schematic, with estimated wire loads, and none yet from an extracted layout or the model. Each comes from the whole `signoff run signoff/nemsd.toml` that `.ci/run` made on 8 cores for commit 08bc56a, whose circuits and benches are those of this commit. Its `spec/table.md` lists every value.

| Row | Limit | tt_1v8_27 | ss_1v7_m40 | ff_1v9_105 | Status |
|---|---|---|---|---|---|
| DC error at −0.7 FS (`mod`) | ≤ 0.5 %FS | 0.030 | 5.90 | 0.024 | missed at ss |
| DC error at 0 and +0.4 FS (`mod`) | ≤ 0.5 %FS | 0.355 and 0.018 | | | met |
| Start-up (`mod`) | ≤ 32 cycles | 7 | 90 | 6 | missed at ss |
| Power (`mod`, 0 FS) | ≤ 0.6 mW | 0.192 | | | met |
| Settling error after turn-on (`settle`) | ≤ 0.05 % | 0.0045 | 0.038, and 0.016 at 105 °C | 0.016 | met |
| OTA1 phase margin, differential and common mode (`loop1`) | ≥ 60 and ≥ 45° | 93.3 and 89.7 | 94.2 and 89.2 | 89.0 and 89.3 | met |
| OTA2 phase margin, differential and common mode (`loop2`) | ≥ 60 and ≥ 45° | 88.0 and 88.2 | 92.2 and 89.8 | 85.7 and 88.5 | met |
| Comparator offset sigma, 30 samples (`offset`) | ≤ 12 mV | 5.30 | 5.98 | 5.16 | met |
| Model against transistors, SNDR, supply rejection, DWA bench and flow | | | | | no bench yet |

The output common mode of OTA1 holds about 15 mV below VCM at tt_1v8_27 and 20 mV below it at ss_1v7_m40, and `settle` sees it 51 to 62 mV below VCM at P2D rise. At 0 FS the code settles at 4 in every cycle after start-up, which is what an ideal loop does there.

The behavioural model, the drawn and extracted first integrator, the DWA logic's own bench and flow, the planted faults and the datasheet are not built yet. `signoff/pending` lists them with every row that is not met.

### Run times

A `mod` run simulates 160 cycles after a 5 µs supply ramp. In the run above each took 20 to 22 minutes on one thread, with eight runs sharing the machine, which is over the 15 minutes set for it in the design review (row R7). The bench sets `reltol=1e-3`, `xtrtol=7` and the KLU solver, and forces time points every 0.5 ns while the comparators decide. Without those points the comparator latches resolve at random in the whole loop. A whole `.ci/run` took 54 minutes on 8 cores (333 CPU minutes), of which the five `mod` runs and the `settle` run at 105 °C are the longest.

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its `d_cosim` Icarus library, Icarus Verilog and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

`make mod` runs the whole modulator on transistors at the typical corner with a DC input of −0.7 FS and prints the code of every cycle and the DC error. Set `CORNER` and `VIN` to choose others, for example `make mod CORNER=ss_1v7_m40 VIN=0.4`.

`make check` is the test command. It builds the gm/ID tables, the device sizes and the logic, runs the Python tests, then `signoff run signoff/nemsd.toml`.

Other targets are `make gmid`, `make size` (writes `cells/sizes.spice` from `sizing/*.csv`; in CI it writes only `build/size/sizes.spice`, which signoff compares with the committed copy), `make rtl`, and `make settle`, `make loop1`, `make loop2` and `make offset` for one bench at `CORNER`.
