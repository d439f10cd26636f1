# In-band error budget

import numpy as np

from . import spectrum
from .modulator import EFFECTS, LABELS, simulate

# In-band noise budget of the nemsd specification, 25 uV rms in 10 kHz at -3 dBFS
BUDGET_V2 = 25.1e-6 ** 2
SUPPLY_TONE_V = 0.010
SUPPLY_HZ = 1e3


def supply_tone(params, signal_bin, points):
    """A 10 mV VDDA tone at the free odd bin nearest 1 kHz, clear of the signal and its 2nd and 3rd harmonics."""
    taken = [order * signal_bin for order in (1, 2, 3)]
    index = spectrum.tone_bin(SUPPLY_HZ, points, params.clock_hz)
    offset = 0
    while True:
        for candidate in (index + offset, index - offset):
            if candidate >= 3 and all(abs(candidate - used) > 3 for used in taken):
                return SUPPLY_TONE_V * np.sin(2 * np.pi * candidate * np.arange(points) / points), candidate
        offset += 2


def inband_power(params, u, signal_bin, effects, seed=1, supply=None):
    codes = simulate(params, u, effects=effects, seed=seed, supply=supply)
    power = spectrum.power_spectrum(spectrum.volts(codes, params.reference_v))
    return spectrum.inband_error(power, len(u), params.clock_hz, tones=(signal_bin,))


def budget(params, frequency=1e3, amplitude_dbfs=-3.0, points=spectrum.POINTS, seed=1, effects=EFFECTS,
           progress=None):
    """In-band power that each effect adds alone to the ideal loop, largest first, with the ideal and joint runs.

    The supply row carries the 10 mV VDDA tone of the rejection run, so its power is that tone's share.
    """
    u, signal_bin = spectrum.sine(params, frequency, amplitude_dbfs, points)
    disturbance, _ = supply_tone(params, signal_bin, points)

    def report(text):
        if progress:
            progress(text)

    # Run the ideal loop
    report("ideal loop")
    ideal = inband_power(params, u, signal_bin, (), seed)

    # Run each effect alone
    rows = []
    for name in effects:
        report(name)
        alone = inband_power(params, u, signal_bin, (name,), seed, supply=disturbance)
        rows.append((name, alone - ideal))
    rows.sort(key=lambda row: row[1], reverse=True)

    # Run every effect together
    report("all effects")
    joint = inband_power(params, u, signal_bin, effects, seed, supply=disturbance) - ideal
    return {"ideal": ideal, "rows": rows, "joint": joint, "amplitude_dbfs": amplitude_dbfs}


def table(result):
    """Text lines of a budget, none of them in the name = number form of the figures."""
    lines = [f"budget: in-band power at {result['amplitude_dbfs']:g} dBFS against (25.1 uV)^2 = {BUDGET_V2:.2e} V^2",
             f"  {'effect':<38}{'V^2':>10}{'share':>9}"]
    for name, power in result["rows"]:
        lines.append(f"  {LABELS[name]:<38}{power:>10.2e}{100 * power / BUDGET_V2:>8.1f}%")
    lines.append(f"  {'all effects together':<38}{result['joint']:>10.2e}{100 * result['joint'] / BUDGET_V2:>8.1f}%")
    lines.append(f"  {'ideal loop (quantization)':<38}{result['ideal']:>10.2e}{100 * result['ideal'] / BUDGET_V2:>8.1f}%")
    return lines
