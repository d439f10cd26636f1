# Sample-by-sample model of the modulator

import bisect
import math

import numpy as np

from .dwa import DataWeightedAveraging
from .params import SWING_SPAN_V, UNITS

BOLTZMANN = 1.380649e-23
BAND_HZ = 10e3
IDEAL_UNIT_GAIN = 1 / UNITS

# OTA1 has from P2D rise to P2A fall for the DAC step. The file gives no slew rate for OTA2, so int2 is not slewed.
P2_ACTIVE_S = 145e-9

NOISE = ("ktc", "ota1_noise", "ota2_noise", "chopped_noise")
EFFECTS = (*NOISE, "finite_gain", "swing", "slew", "settling", "thresholds", "dac_mismatch",
           "input_gain", "offset", "chopped_offset", "supply", "int2_gain")
LABELS = {
    "ktc": "kT/C of C1",
    "ota1_noise": "OTA1 unchopped noise (.noise estimate)",
    "ota2_noise": "int2 noise (.noise estimate)",
    "chopped_noise": "OTA1 chopped noise (.noise estimate)",
    "finite_gain": "finite DC gain",
    "swing": "output-swing curve",
    "slew": "slewing of OTA1",
    "settling": "incomplete settling",
    "thresholds": "comparator thresholds",
    "dac_mismatch": "DAC unit mismatch",
    "input_gain": "int1 input charge curve",
    "offset": "OTA1 offset",
    "chopped_offset": "OTA1 chopped offset (fs/2)",
    "supply": "supply coupling",
    "int2_gain": "int2 coefficient",
}


def oversampling(params):
    return params.clock_hz / (2 * BAND_HZ)


def ktc_variance(params):
    """Input-referred kT/C noise power of C1 per sample, in V^2 differential."""
    # Sampling and transfer each leave kT/C1 on each of the two sides, so u sees 4kT/C1 per cycle
    return 4 * BOLTZMANN * (params.temperature_c + 273.15) / params.int1.c1_f


def ktc_inband(params):
    """kT/C noise power in the 10 kHz band, which white noise spreads evenly up to half the clock."""
    return ktc_variance(params) / oversampling(params)


def _selected(effects):
    if effects is None:
        return set(EFFECTS)
    if isinstance(effects, str):
        effects = (effects,)
    chosen = set(effects)
    unknown = chosen - set(EFFECTS)
    if unknown:
        raise ValueError(f"unknown effect {sorted(unknown)[0]}, choose from {', '.join(EFFECTS)}")
    return chosen


class Integrator:
    """A switched-capacitor integrator whose amplifier settles its output once a cycle.

    The state is the output voltage and the charge that Ci holds, divided by Ci. The amplifier needs an
    input error e(vout) to hold its output, and charge conservation at the summing node gives
    vout' + (1 + ratio) e(vout') = charge + drive, where ratio is the sampling capacitor over Ci.
    """

    def __init__(self, ratio, dc_gain=math.inf, transfer=None, slew_limit=math.inf, settle_error=0.0):
        self.ratio = ratio
        self.inverse_gain = 1 / dc_gain
        self.slew_limit = slew_limit
        self.completion = 1 - settle_error
        self.table = None
        if transfer is not None:
            self.table = self._swing_table(transfer)

    def _swing_table(self, transfer):
        vin, vout = transfer.vin_v, transfer.vout_v

        # Take the curve's own gain and offset at zero output out, so only its fall with level remains
        rising = np.abs(vout) <= SWING_SPAN_V
        vin_zero = float(np.interp(0.0, vout[rising], vin[rising]))
        segment = min(max(int(np.searchsorted(vin, vin_zero)), 1), len(vin) - 1)
        slope = (vout[segment] - vout[segment - 1]) / (vin[segment] - vin[segment - 1])
        error = vin - vin_zero - vout / slope + vout * self.inverse_gain
        held = vout + (1 + self.ratio) * error
        return held.tolist(), vout.tolist(), (vout + error).tolist()

    def settled(self, total):
        """Output and held charge once the amplifier has settled on a summing-node charge total."""
        if self.table is None:
            output = total / (1 + (1 + self.ratio) * self.inverse_gain)
            return output, output * (1 + self.inverse_gain)

        # Hold the output at the ends of the measured curve, which is where the amplifier saturates
        held, outputs, charges = self.table
        index = bisect.bisect_right(held, total)
        if index == 0:
            return outputs[0], charges[0]
        if index == len(held):
            return outputs[-1], charges[-1]
        part = (total - held[index - 1]) / (held[index] - held[index - 1])
        return (outputs[index - 1] + part * (outputs[index] - outputs[index - 1]),
                charges[index - 1] + part * (charges[index] - charges[index - 1]))

    def step(self, output, charge, drive):
        target, target_charge = self.settled(charge + drive)
        change = target - output
        if change == 0:
            return target, target_charge

        # Slew for the time the phase allows, then leave the unsettled fraction of the step behind
        reached = max(-self.slew_limit, min(self.slew_limit, change)) * self.completion
        fraction = reached / change
        return output + reached, charge + fraction * (target_charge - charge)


def summing_gains(params, ratio=None):
    """x1 step per volt at the summing node in the same cycle and in the cycle before.

    Charge at the summing node gives x1[n+1] = x1[n] + (C1/Ci1)(u - v) + (1 + (C1 + Cp)/Ci1) VS[n+1]
    - (1 + Cp/Ci1) VS[n], where VS is the summing node's error voltage and Cp its own capacitance.
    A VS that alternates every cycle therefore steps x1 by (2 + C1/Ci1 + 2 Cp/Ci1) VS. ratio is the
    C1/Ci1 of the loop, by default the sum of the measured unit gains, and Ci1 is always c1_f over
    that sum.
    """
    measured = float(np.sum(params.int1.dac_unit_gain))
    ratio = measured if ratio is None else ratio
    parasitic = params.int1.summing_cap_f * measured / params.int1.c1_f
    return 1 + ratio + parasitic, 1 + parasitic


def chop_signs(count, first=1):
    """Sign of CH in the P2 of each cycle, toggled at every P1 rise."""
    if first not in (1, -1):
        raise ValueError(f"the first chopper state must be 1 or -1, not {first}")
    return first * (1 - 2 * (np.arange(count) % 2))


def supply_coefficient(params, u):
    """Input-referred supply coefficient at each input u, held at the ends of the measured curve."""
    return np.interp(u, params.supply.u_v, params.supply.coefficient)


def _input_charge(params, u, on):
    """The x1 step that int1 integrates for an input u, without the DAC."""
    if "input_gain" in on:
        # Extend the measured curve along its end segments, and remove its step at u = 0, which holds
        # the DAC units at half code and the offset, both modelled on their own
        curve = params.int1.input_gain
        x, y = curve.u_v, curve.step_v
        low = y[0] + (u - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
        high = y[-1] + (u - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
        step = np.where(u < x[0], low, np.where(u > x[-1], high, np.interp(u, x, y)))
        return step - float(np.interp(0.0, x, y))
    gains = params.int1.dac_unit_gain if "dac_mismatch" in on else np.full(UNITS, IDEAL_UNIT_GAIN)
    return float(np.sum(gains)) * u


def _dac_tables(params, on, dwa):
    """DAC charge and next DWA pointer for every pointer and code, taken from the DWA model itself."""
    gains = params.int1.dac_unit_gain if "dac_mismatch" in on else np.full(UNITS, IDEAL_UNIT_GAIN)
    levels, following = [], []
    for start in range(UNITS):
        level_row, next_row = [], []
        for code in range(UNITS + 1):
            logic = DataWeightedAveraging(UNITS)
            logic.pointer = start
            signs = np.where(logic.select(code), 1.0, -1.0)
            level_row.append(float(np.dot(gains, signs)) * params.reference_v)
            next_row.append(logic.pointer if dwa else 0)
        levels.append(level_row)
        following.append(next_row)
    return levels, following


def simulate(params, u, effects=None, seed=1, supply=None, dwa=True, feedforward=(1.0, 1.0, 1.0), states=False,
             chop_first=1):
    """Output codes 0 to 8 for an input u in volts, differential, one value a cycle.

    effects names the effects that are on (None for all of EFFECTS, () for the ideal loop). supply is the
    VDDA deviation in volts, one value a cycle. With dwa False the units are taken in thermometer order
    from unit 0. feedforward is (a0, a1, a2) of the summer. With states True, x1 and x2 are returned too.
    chop_first is the sign of CH in the first cycle (1 for high). summer.gain is not used, because the
    file refers every threshold to y.
    """
    on = _selected(effects)
    u = np.asarray(u, dtype=float)
    if u.ndim != 1:
        raise ValueError(f"u must hold one value a cycle, not the shape {u.shape}")
    count = len(u)
    osr = oversampling(params)
    int1, int2 = params.int1, params.int2

    # Draw every noise source whether it is on or not, so that every run of one seed sees the same samples
    rng = np.random.default_rng(seed)
    white = rng.standard_normal((len(NOISE), count))
    scale = {
        "ktc": math.sqrt(ktc_variance(params)),
        "ota1_noise": math.sqrt(int1.noise_v2 * osr),
        "ota2_noise": math.sqrt(int2.noise_v2 * osr),
        "chopped_noise": math.sqrt(int1.chopped_noise_v2 * osr),
    }
    noise = {name: (scale[name] if name in on else 0.0) * white[index] for index, name in enumerate(NOISE)}

    # Refer the offset, the supply and the int1 noise to u
    referred = u + noise["ktc"] + noise["ota1_noise"]
    if "offset" in on:
        referred = referred + int1.offset_v
    if "supply" in on and supply is not None:
        supply = np.asarray(supply, dtype=float)
        if supply.shape != u.shape:
            raise ValueError(f"the supply waveform holds {supply.size} values and u {count}")
        referred = referred + supply_coefficient(params, u) * supply
    drive = _input_charge(params, referred, on)

    # Put the chopped offset and noise on the summing node, the offset with the sign of CH
    summing = noise["chopped_noise"]
    if "chopped_offset" in on:
        summing = summing + int1.chopped_offset_v * chop_signs(count, chop_first)
    # Take C1/Ci1 as the DAC does, so that a slow VS stays equal to the same change of u
    present, before = summing_gains(params, None if "dac_mismatch" in on else UNITS * IDEAL_UNIT_GAIN)
    drive = drive + present * summing - before * np.concatenate([[0.0], summing[:-1]])
    drive = drive.tolist()
    int2_noise = noise["ota2_noise"].tolist()

    # Set up the quantizer, the DAC and both integrators
    if "thresholds" in on:
        thresholds = params.quantizer.thresholds_v.tolist()
    else:
        thresholds = [params.reference_v * (level - 3.5) / 4 for level in range(UNITS)]
    dac, next_pointer = _dac_tables(params, on, dwa)
    c1 = int2.gain if "int2_gain" in on else 1.0
    finite = "finite_gain" in on
    swing = "swing" in on
    first = Integrator(
        ratio=float(np.sum(int1.dac_unit_gain)),
        dc_gain=int1.dc_gain if finite else math.inf,
        transfer=int1.transfer if swing else None,
        slew_limit=int1.slew_v_per_s * P2_ACTIVE_S if "slew" in on else math.inf,
        settle_error=int1.settle_error if "settling" in on else 0.0,
    )
    second = Integrator(
        ratio=c1,
        dc_gain=int2.dc_gain if finite else math.inf,
        transfer=int2.transfer if swing else None,
        settle_error=int2.settle_error if "settling" in on else 0.0,
    )
    a0, a1, a2 = feedforward

    # Run the loop from rest
    inputs = u.tolist()
    codes = np.empty(count, dtype=np.int64)
    trace = np.empty((2, count)) if states else None
    x1 = q1 = x2 = q2 = 0.0
    pointer = 0
    for n in range(count):
        # Integrate x1 in int2 (P1)
        x2, q2 = second.step(x2, q2, c1 * (x1 + int2_noise[n]))

        # Sum and quantize
        y = a0 * inputs[n] + a1 * x1 + a2 * x2
        code = bisect.bisect_left(thresholds, y)

        # Pick the DAC units by DWA
        level = dac[pointer][code]
        pointer = next_pointer[pointer][code]

        # Integrate u - v in int1 (P2)
        x1, q1 = first.step(x1, q1, drive[n] - level)

        codes[n] = code
        if states:
            trace[0, n], trace[1, n] = x1, x2
    if states:
        return codes, trace[0], trace[1]
    return codes


def dc_codes(params, vin_fs, cycles=160, effects=None, seed=1):
    """Codes for a constant input of vin_fs of full scale, from rest, for a sinc2 DC average."""
    return simulate(params, np.full(cycles, vin_fs * params.reference_v), effects=effects, seed=seed)
