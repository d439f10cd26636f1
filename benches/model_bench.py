#!/usr/bin/env python3
"""Behavioural model of nemsd at one corner and sample."""

import math
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import model_params  # noqa: E402
from model import budget, spectrum  # noqa: E402
from model import run as model_run  # noqa: E402
from model.modulator import EFFECTS, NOISE, chop_signs, dc_codes, simulate, summing_gains  # noqa: E402
from model.params import ParamsError, load  # noqa: E402

DISCARD = 32
COUNT = 128
DC_INPUT_FS = -0.7
OFFSET_SIGMA_V = 1.1e-3
BUDGET_POINTS = 2 ** 19


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None:
        sys.exit(f"model: SIGNOFF_{name} is not set; run this bench through signoff sim or signoff run")
    return value


def dc_error(params, effects):
    codes = dc_codes(params, DC_INPUT_FS, cycles=DISCARD + COUNT, effects=effects)
    return measure.dc_error_pct(codes, DC_INPUT_FS, DISCARD, COUNT)


def dc_budget(params):
    """DC error at -0.7 FS without OTA1's offset, with this sample's, and with +1 mV, for the offset budget.

    The transient runs have no noise, so the noise effects are left out here as in mod.
    """
    quiet = [name for name in EFFECTS if name not in NOISE]
    without = dc_error(params, [name for name in quiet if name != "offset"])
    sample = dc_error(params, quiet)
    shifted = replace(params, int1=replace(params.int1, offset_v=1e-3))
    per_mv = abs(dc_error(shifted, quiet) - without)
    return without, sample, per_mv


def main():
    folder = Path(setting("DIR"))
    corner = model_params.environment_corner()
    fin = model_run.frequency(setting("FIN_HZ", "1k"))
    amplitude = float(setting("AMP_DBFS", "-3"))

    # Measure the parameters of this corner and sample on transistors
    print(f"model: measuring parameters at {corner['name']}, sample {corner['sample']}", flush=True)
    try:
        model_params.measure(folder, corner)
        params = load(folder / "params.json")
    except (measure.MeasureError, ParamsError) as error:
        sys.exit(f"model: {error}")

    # Run the signal with every effect and keep its spectrum
    start = time.monotonic()
    u, signal_bin = spectrum.sine(params, fin, amplitude)
    codes, x1, x2 = simulate(params, u, seed=1, states=True)
    figure = spectrum.sndr_db(codes, signal_bin, params)
    power = spectrum.power_spectrum(spectrum.volts(codes, params.reference_v))
    frequency = np.arange(len(power)) * params.clock_hz / len(codes)
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / (params.reference_v ** 2 / 2))
    keep = frequency <= 100e3
    np.savez(folder / "spectrum.npz", frequency_hz=frequency[keep], power_dbfs=dbfs[keep], sndr_db=figure)
    print(f"model: {len(codes)} points, Hann window, tone at bin {signal_bin} ({signal_bin * params.clock_hz / len(codes):.1f} Hz),"
          f" {time.monotonic() - start:.0f} s", flush=True)
    print(f"sndr_db = {figure:.2f}")

    # Show what the chopper leaves in the SNDR run
    present, before = summing_gains(params)
    y = u + np.concatenate([[0.0], x1[:-1]]) + x2
    signs = chop_signs(len(u))
    print(f"model: OTA1 noise, a .noise estimate with the amplifier held on: {params.int1.noise_v2:.3e} V^2 in band outside "
          f"the choppers, {params.int1.chopped_noise_v2:.3e} V^2 in-band equivalent of the chopped devices")
    print(f"model: chopped offset {1e3 * params.int1.chopped_offset_v:+.3f} mV steps x1 by "
          f"{1e3 * (present + before) * params.int1.chopped_offset_v:+.3f} mV a cycle (Cp {1e15 * params.int1.summing_cap_f:.0f} fF); "
          f"fs/2 tone {1e3 * np.mean(x1 * signs):+.3f} mV at x1 and {1e3 * np.mean(y * signs):+.3f} mV at y, "
          f"largest |y| {np.max(np.abs(y)):.4f} V against the 1.125 V overload bound")

    # Run the supply tone
    print(f"psrr_db = {model_run.psrr_db(params, fin, amplitude):.2f}", flush=True)

    # Run each effect alone
    # The budget shares need no 0.3 dB precision, so they run on a quarter of the points.
    result = budget.budget(params, fin, amplitude, points=BUDGET_POINTS,
                           progress=lambda name: print(f"model: budget run {name}", flush=True))
    for line in budget.table(result):
        print(line)

    # Hold the DC error against three sigma of OTA1's offset
    without, sample, per_mv = dc_budget(params)
    three_sigma = 3e3 * OFFSET_SIGMA_V * per_mv
    print(f"budget: model DC error at {DC_INPUT_FS:g} FS is {without:.3f} % FS without OTA1's offset and {sample:.3f} % FS"
          f" with this sample's {1e3 * params.int1.offset_v:+.2f} mV")
    print(f"budget: 1 mV of offset moves it by {per_mv:.3f} % FS, so three sigma at the int1_offset limit of"
          f" {1e3 * OFFSET_SIGMA_V:.1f} mV adds {three_sigma:.3f} % FS, {without + three_sigma:.3f} % FS in all against 0.5 % FS")
    if not math.isfinite(figure):
        sys.exit("model: the SNDR is not a number")


if __name__ == "__main__":
    main()
