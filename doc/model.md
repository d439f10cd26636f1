# Behavioural model

The model in `model/` runs the modulator one clock cycle at a time, in the order of the circuit. In P1 the second integrator adds c1·x1 to x2, the passive summer forms y = u + x1 + x2 (Cf1 is cross-connected, which gives +x1), and the eight comparators set the code c as the number of thresholds below y. The DWA logic of `model/dwa.py` then selects c of the eight DAC units, and in P2 the first integrator adds Σ b_k·(u − s_k·VREF), where s_k is +1 for a selected unit and −1 for the others. Every run starts from x1 = x2 = 0 with the DWA pointer at unit 0. With every effect off, the loop has NTF = (1 − z⁻¹)² and STF = 1, and the integrators stay within |x1| ≤ 0.25 V and |x2| ≤ 0.125 V at −3 dBFS.

Each integrator holds the charge of Ci as well as its output. An amplifier that needs an input e(vout) to hold its output gives vout' + (1 + Cs/Ci)·e(vout') = (charge on Ci) + (charge sampled), which is the usual leakage and gain error for a linear e = vout/A. With the output-swing effect on, e comes from the measured transfer curve, and the output is held at the ends of that curve.

## Running it

You run the model on one parameter file with:

```
build/venv/bin/python -m model.run --params tests/cases/noisy.json --fin 1k --amp -3 --seed 1
```

It prints `sndr_db` and `psrr_db` as `name = number` lines, then the budget as a text table. Progress goes to standard error. `--points` sets the record length and `--no-budget` skips the runs of single effects.

| Call | Returns |
|---|---|
| `model.params.load(path)` | the parameter object, or `ParamsError` naming the key at fault |
| `model.params.ideal()` | the ideal set, equal to `tests/cases/ideal.json` |
| `model.modulator.simulate(params, u, effects=None, seed=1, supply=None, dwa=True, chop_first=1)` | codes 0 to 8, one per sample of u (volts, differential) |
| `model.modulator.dc_codes(params, vin_fs, cycles=160)` | codes for a constant input, for the sinc² average of `benches/measure.py` |
| `model.spectrum.sndr_db(codes, bin, params)` | SNDR in the 10 kHz band for a coherent tone at that bin |
| `model.budget.budget(params, ...)` | the in-band power of each effect alone, largest first |

`effects=None` turns every effect on and `effects=()` gives the ideal loop. `supply` is the deviation of VDDA in volts, one value per sample.

## Parameter file

The benches write one JSON file per corner and mismatch sample, in SI units. Voltages are differential on the scale of u (full scale ±1.0 V). Every key is required, and the model refuses a file with a missing or unknown key, a wrong type, a NaN or a wrong list length.

| Key | Meaning | Ideal |
|---|---|---|
| `corner`, `sample` | corner name and mismatch sample (0 is nominal) | |
| `temperature_c`, `clock_hz` | temperature and clock | 27, 2.56e6 |
| `reference_v` | VREFP − VREFN | 1.0 |
| `int1.dac_unit_gain` | x1 step per volt of reference of each C1 unit, C_k/Ci1 (8 values) | 0.125 |
| `int1.input_gain.u_v`, `.step_v` | x1 step for a DC input u with the DAC level of its code added back, 5 or more points across ±0.71 V | step = u |
| `int1.dc_gain`, `int2.dc_gain` | amplifier DC gain at zero output (V/V) | 1e9 |
| `int1.transfer`, `int2.transfer` | static transfer `vin_v` to `vout_v`, covering ±0.6 V of output | linear |
| `int1.slew_v_per_s` | OTA1 output slew rate after turn-on | 1e12 |
| `int1.settle_error`, `int2.settle_error` | signed unsettled fraction of a 1.0 V step at the end of the phase | 0 |
| `int1.offset_v` | OTA1's residual constant offset referred to u, the mean over both chopper states | 0 |
| `int1.chopped_offset_v` | half the difference of OTA1's offset between CH high and CH low, with the sign of CH high | 0 |
| `int1.summing_cap_f` | Cp, the summing node's own capacitance with the pair's gates, one side | 0 |
| `int1.noise_v2` | in-band noise (39 Hz to 10 kHz) referred to u of OTA1's devices outside the choppers and of its bias (.noise estimate) | 0 |
| `int1.chopped_noise_v2` | in-band equivalent of OTA1's devices between the choppers, from their density near fs/2 (.noise estimate) | 0 |
| `int2.noise_v2` | in-band noise power referred to the input of int2 (.noise estimate) | 0 |
| `int1.c1_f` | total C1 per side | 1e-12 |
| `int2.gain` | Cs2/Ci2 | 1 |
| `summer.gain` | attenuation from y to S | 1 |
| `quantizer.thresholds_v` | each comparator's threshold referred to y, offset included (8 values, ascending) | ±0.125 to ±0.875 |
| `supply.u_v`, `.coefficient` | input-referred change of x1's step per volt of VDDA at each input u, 5 or more points across ±0.71 V | 0 |

## Effects

| Name | What it applies |
|---|---|
| `ktc` | 4kT/C1 per sample added to u, from `int1.c1_f` and `temperature_c` (sampling and transfer, both sides) |
| `ota1_noise` | white noise of `int1.noise_v2`·OSR per sample added to u (a .noise estimate) |
| `ota2_noise` | white noise of `int2.noise_v2`·OSR per sample at the input of int2 (a .noise estimate) |
| `chopped_noise` | white noise of `int1.chopped_noise_v2`·OSR per sample on the summing node (a .noise estimate) |
| `finite_gain` | leakage and gain error of both integrators from their `dc_gain` |
| `swing` | the fall of gain with output level, from each `transfer` curve |
| `slew` | the DAC step of OTA1 limited to `slew_v_per_s` times 145 ns (P2D rise to P2A fall) |
| `settling` | `settle_error` of each integrator as a fraction of every step |
| `thresholds` | `quantizer.thresholds_v` in place of ±0.125, ±0.375, ±0.625, ±0.875 V |
| `dac_mismatch` | `int1.dac_unit_gain` in place of 0.125 per unit |
| `input_gain` | the step of `int1.input_gain` for u, less its step at u = 0 |
| `offset` | `int1.offset_v` added to u |
| `chopped_offset` | `int1.chopped_offset_v` on the summing node with the sign of CH, which alternates every cycle |
| `supply` | the VDDA deviation times the supply coefficient at that cycle's u, added to u |
| `int2_gain` | `int2.gain` as c1 in place of 1 |

The `input_gain` effect applies the distortion of the input switches across ±0.71 V, as row C2 of the design review requires. Its step at u = 0 is removed because it holds the DAC units at half code and the offset, which have their own effects. The curve is measured in the first-integrator deck, in the same settled run that gives the DAC unit gains: each input (−0.75, −0.5, 0, +0.5 and +0.75 V) is applied at the code whose DAC level equals it, so x1 barely moves, and the curve is the step plus that code's DAC level from the run's own unit gains. At tt_1v8_27 its five points lie within about 8 µV of a straight line, and its slope is within 0.001 % of the sum of the unit gains. The file gives no slew rate for OTA2, so the second integrator is not slewed. White noise keeps the in-band power of a .noise figure but not its flicker shape. `dwa=False` selects the units in thermometer order from unit 0.

## Chopper

OTA1's mirror is chopped at fs/2, and CH toggles at every P1 rise, so the mirror's offset Vc and noise reach the summing node with a sign that alternates from cycle to cycle. Charge at the summing node gives

    x1[n+1] = x1[n] + (C1/Ci1)·(u − v) + (1 + (C1 + Cp)/Ci1)·VS[n+1] − (1 + Cp/Ci1)·VS[n]

for an error voltage VS on the summing node, so an alternating Vc steps x1 by (2 + C1/Ci1 + 2Cp/Ci1)·Vc each cycle (review row K3), while a slow VS acts as the same change of u. The model applies `chopped_offset` and `chopped_noise` through this equation. C1/Ci1 is the sum of `int1.dac_unit_gain` with `dac_mismatch` on and 1 without it, as in the DAC, and Ci1 is `int1.c1_f` over that sum. In the running loop x1 = (1 − z⁻¹)·(D − E) for a step D and quantization error E, so with C1/Ci1 = 1 the tone at x1 is twice the step, and it reaches y about three times the step. `simulate(..., chop_first=-1)` starts with CH low, and the SNDR must not depend on it. The residual constant offset stays on u as `offset`.

The parameter bench takes all five chopper keys from the amplifier deck `benches/model/ota.sp`, which holds OTA1 on in unity feedback with its inputs at VREFN and its outputs at VCM:

| Key | How it is measured |
|---|---|
| `int1.offset_v`, `int1.chopped_offset_v` | operating points with CH high and with CH low, the mean and half the difference of the output offset, times 1 + 1/A |
| `int1.summing_cap_f` | a copy of OTA1 whose inputs are driven differentially at 1 MHz with the pair on and CH high, the current into one input over its drive |
| `int1.noise_v2`, `int1.chopped_noise_v2` | `.noise` with CH high and a contribution per device, each referred to the input by the gain at its frequency |

The diodes, their cascodes, the sinks and the switches in their sources lie between the choppers and count at their density at 1.28 MHz over the 9961 Hz of the band. Every other device, the chopper switches and the bias among them, counts over 39 Hz to 10 kHz. A chopper switch conducts in one state only, so its noise is gated rather than moved to fs/2. The split is an estimate in three ways. `.noise` sees the amplifier held on in one chopper state, the chopped part takes no account of the odd harmonics of the chopper, and the flicker that the chopper moves to fs/2 is not put back into the model's x1. `summing_cap_f` holds the pair's gate alone, without the junctions of the switches on the summing node or its wiring, so it reads low by their part, which was not measured. In mismatch samples every key comes from the same sample's netlist.

## Spectrum and figures

SNDR uses a Hann window over 2²¹ points with the tone on the odd bin nearest the requested frequency. The tone takes three bins, DC takes bins 0 and 1, and the rest of the band up to 10 kHz counts as noise and distortion. Five seeds of `tests/cases/noisy.json` gave 87.65, 87.77, 87.79, 87.78 and 87.68 dB, a spread of 0.141 dB. At 2²⁰ points the spread was 0.283 dB. One SNDR run with every effect on takes about 8 s on one core, and the whole command with its budget about 2 minutes.

PSRR is read from a 10 mV tone on VDDA at the free odd bin nearest 1 kHz, clear of the signal and its second and third harmonics. The signal tone stays on at its own bin, and the noise effects are off in that run, because their floor in the tone's bins would cap the reading. The result is 10 mV over the amplitude of the tone in the output, which STF = 1 refers to the input.

The budget runs the ideal loop, then each effect alone, then all of them together, on the same seed. Each row is the in-band power of its run less that of the ideal run, as a share of (25.1 µV)² = 6.3e-10 V². The supply row carries the 10 mV VDDA tone. A row can come out slightly negative when an effect only reshuffles the quantization noise. The chopped offset's row shows what its tone at fs/2 does in band through the quantizer, not the tone itself, which lies outside the band.

## Test figures

`tests/test_model.py` checks these cases, on the ideal set unless stated.

| Case | Figure | Bound |
|---|---|---|
| SQNR at −3 dBFS, 2¹⁶ points | 109.15 dB | 109.28 ± 3 dB |
| kT/C alone, 1 pF at 27 °C, 2¹⁸ points | 1.262e-10 V² (−0.11 dB) | 1.295e-10 V² ± 1 dB |
| unit 3 at +1 %, harmonics 2 to 9 in band | −63.4 dBc in thermometer order, −120.0 dBc with DWA | −68 to −58 dBc, and a fall of 40 dB or more |
| a1 = −1, u = 0.1 V for 300 cycles | \|x2\| up to 292 V, 96 % of codes at 0 or 8 | above 100 V and 90 % |
| DC at −0.7 FS, sinc² over 128 cycles after 32 | 1e-14 %FS | 0.02 %FS |
| supply coefficients 1e-3 and −3e-4 | 60.00 and 70.44 dB | 60.0 and 70.46 ± 0.2 dB |
| supply coefficient 1e-3 + 0.05·u, 10 mV at 3.7 kHz, sidebands of the 1 kHz tone | 1.770e-4 and 1.771e-4 V | 1.770e-4 V ± 10 % |
| the same with a flat 1e-3 | 4.0e-8 and 1.3e-7 V | below 1 % of 1.770e-4 V |
| chopped offset 2 mV, C1/Ci1 = 0.9, Cp/Ci1 = 0.3, code held at 4, x1 step in each order of CH | ∓7.000 mV | (2 + 0.9 + 0.6) × 2 mV, exact |
| the same without `dac_mismatch`, so C1/Ci1 = 1 | −7.200 mV | 3.6 × 2 mV, exact |
| the same at −3 dBFS, tone at fs/2 on x1 in phase with CH | 14.91 and 14.86 mV | 2 × 3.6 × 2 mV ± 10 % |
| `tests/cases/noisy.json`, 2¹⁶ points, CH high or low first | 88.07 and 88.07 dB | within 0.3 dB |
| chopped noise alone, 1e-10 V², 2¹⁸ points | 9.69e-11 V² (−0.14 dB) | 1e-10 V² ± 1 dB |

The parameter tests refuse a missing key, a NaN, a wrong list length, a wrong type, a supply curve that falls, is short of ±0.71 V or is in the earlier single-coefficient form, and a file that is not JSON, each with the key in the message. `tests/test_model_params.py` checks the noise split on a pair with white noise and a diode with flicker, in both assignments, and refuses a chopped device that the amplifier lacks and devices that add up to more than the total.
