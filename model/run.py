# SNDR, supply rejection and budget of one parameter file

import argparse
import math
import sys
import time

from . import budget, spectrum
from .modulator import EFFECTS, NOISE, simulate
from .params import ParamsError, load

SUFFIXES = {"k": 1e3, "M": 1e6}


def frequency(text):
    try:
        if text and text[-1] in SUFFIXES:
            return float(text[:-1]) * SUFFIXES[text[-1]]
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a frequency such as 1k or 1000") from None


def sndr(params, frequency_hz, amplitude_dbfs, points=spectrum.POINTS, seed=1, effects=EFFECTS):
    u, signal_bin = spectrum.sine(params, frequency_hz, amplitude_dbfs, points)
    codes = simulate(params, u, effects=effects, seed=seed)
    return spectrum.sndr_db(codes, signal_bin, params)


def psrr_db(params, frequency_hz, amplitude_dbfs, points=spectrum.POINTS, seed=1, effects=EFFECTS):
    """Rejection of a 10 mV VDDA tone near 1 kHz, read back from the output spectrum and referred to the input.

    The signal tone stays on at its own bin to keep the quantizer busy, and the tone sits at another bin.
    The noise sources are off in this run, because their floor in the tone's bins would cap the reading.
    """
    u, signal_bin = spectrum.sine(params, frequency_hz, amplitude_dbfs, points)
    disturbance, supply_bin = budget.supply_tone(params, signal_bin, points)
    quiet = [name for name in effects if name not in NOISE]
    codes = simulate(params, u, effects=quiet, seed=seed, supply=disturbance)
    power = spectrum.power_spectrum(spectrum.volts(codes, params.reference_v))
    amplitude = math.sqrt(2 * spectrum.tone_power(power, supply_bin))
    return 20 * math.log10(budget.SUPPLY_TONE_V / amplitude)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.run", description="SNDR, PSRR and noise budget of the model")
    parser.add_argument("--params", required=True, help="parameter file (JSON)")
    parser.add_argument("--fin", type=frequency, default=1e3, help="signal frequency, such as 1k")
    parser.add_argument("--amp", type=float, default=-3.0, help="signal amplitude in dBFS")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--points", type=int, default=spectrum.POINTS)
    parser.add_argument("--no-budget", action="store_true", help="skip the per-effect budget runs")
    options = parser.parse_args(argv)

    def progress(text):
        print(f"model: {text}", file=sys.stderr, flush=True)

    try:
        params = load(options.params)
    except ParamsError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    progress(f"{params.corner} sample {params.sample}, {options.points} points, seed {options.seed}")

    # Run the signal with every effect
    start = time.monotonic()
    figure = sndr(params, options.fin, options.amp, options.points, options.seed)
    progress(f"SNDR run took {time.monotonic() - start:.1f} s")
    print(f"sndr_db = {figure:.2f}", flush=True)

    # Run the supply tone
    progress("supply tone of 10 mV on VDDA")
    print(f"psrr_db = {psrr_db(params, options.fin, options.amp, options.points, options.seed):.2f}", flush=True)

    # Run each effect alone
    if not options.no_budget:
        result = budget.budget(params, options.fin, options.amp, options.points, options.seed,
                               progress=lambda name: progress(f"budget run: {name}"))
        for line in budget.table(result):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
