#!/usr/bin/env python3
"""Model parameters from block simulations."""

import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError, edges, read_waveforms, sample

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
PERIOD = 390.625e-9
EDGE = 1e-9
UNITS = 8
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|interrupted|Timestep too small"
                     r"|could not find a valid modelname|[Uu]nknown subckt|no such (vector|command)|doAnalyses: "
                     r"|[Uu]ndefined parameter|Unable to open|Too (few|many) parameters")

# First-integrator sequence
# Units 0 to 3 high is the half code of every unit cycle. Each unit that is high at half code is
# flipped low and then one that is low is flipped high, so x1 stays within 0 to 0.25 V. The inputs
# sit at DAC levels, where a code holds x1 near zero.
HALF_CODE = (1, 1, 1, 1, 0, 0, 0, 0)
FLIP_PAIRS = ((0, 4), (1, 5), (2, 6), (3, 7))
STRETCH = 2
FULL_SCALE_ROLES = ("lead", "fill-", "fill+", "fast-", "fast+", "slow-", "slow+", "return")
RESET_CYCLES = 2
# The deck's CH changes this long after each clock rise, which is after P2A has fallen at every
# corner (7 ns after the rise at ss_1v7_m40) and so inside P1, as the flop's change is.
CH_DELAY = 15e-9
# The CMFB preset leaves OTA1's common mode about 0.13 V high at its first wake, and it closes by
# about half a cycle, so at ss_1v7_m40 it is still 10.5 mV off after five cycles. Eight suffice.
SETTLE_CYCLES = 8
INPUTS_V = (-0.75, -0.5, 0.0, 0.5, 0.75)
INPUT_ORDER_V = (0.0, 0.5, -0.5, 0.75, -0.75)
INPUT_REPEAT = 4
INPUT_AGREE = 50e-6
INT1_RELTOL = 1e-3
# Keep the first-integrator step at 2 ns. With 10 ns the supply coefficient at u = -0.75 V went from
# -1.2e-4 to -1.9e-3 at tt_1v8_27, while both runs passed their chopper-pair checks.
INT1_MAXSTEP = "2n"
INT2_RELTOL = 1e-3
# With 6 ns int2.gain went from 0.9538 to 0.9517 and its settling error changed sign.
INT2_MAXSTEP = "2n"
SLEW_WINDOW = 2e-9

# Common mode at the end of each active phase
# It is read 5 ns before the phase ends, because the phase edge kicks the common mode by tens of
# millivolts in its last nanosecond (OTA2 in mismatch sample 1 at tt_1v8_27).
CM_TOLERANCE = 0.010
CM_BEFORE = 5e-9
SETTLED_LAST = 4

# Supply step within the first-integrator deck
# VDDA moves by 100 mV towards 1.8 V, so it stays inside the supply range at every corner, and the
# step changes it gives were the same as those of 20 mV in earlier runs. The ramp lies inside P1,
# and OTA1's common mode takes about eight cycles to return within 0.1 mV after it, which a step
# follows at about 17 uV per mV. Chopper pairs
# must agree within 10 % of their figure, or of 1e-3 V/V (60 dB) where the figure is smaller,
# because a step at reltol 1e-3 scatters by about 10 uV.
SUPPLY_STEP = 0.1
SUPPLY_RAMP = (20e-9, 150e-9)
SUPPLY_SETTLE = 9
SUPPLY_AGREE = 0.1
SUPPLY_FLOOR = 1e-3

# Second-integrator sequence, x1 per cycle after the warm-up
# The zero after the first step holds x2 near 0.25 V, which gives the part of x2 lost each cycle.
# The steps with P1 doubled follow the same two steps as the fast ones that they are compared with.
INT2_RESET = 3
INT2_WARMUP = 3
INT2_STEPS_V = (0.25, 0.0, -0.5, 0.5, -0.5, 0.5, -0.5, 0.5, -0.25)
INT2_HOLD = 1
INT2_FAST = (4, 5)
INT2_SLOW = (6, 7)

# OTA sweeps and noise band
DRIVE = (-1.5, 1.5, 0.05)
GAIN_SPAN = 0.1
SWING = 0.6
NOISE_BAND = (39.0, 10e3)
NOISE_POINTS = 20

# OTA1's chopped devices
# The mirror diodes, their cascodes, the sinks and the switches in their sources sit between the
# input chopper at the pair drains and the output chopper at the sink drains, so their noise counts
# at its density near fs/2. The chopper switches themselves count in band: each conducts in one
# state only, so its noise is gated rather than moved, and half of it stays near DC.
CHOP_HZ = 1.28e6
CHOPPED = ("XMcasda", "XMdioa", "XMswda", "XMcasdb", "XMdiob", "XMswdb", "XMsinkp", "XMswsp", "XMsinkn", "XMswsn")
NOISE1_HIGH = 2e6
NOISE_SUM_TOLERANCE = 1e-3
GATE_PHASE_DEG = (80.0, 100.0)

# Quantizer staircase
# The decisions are read 1 ns before the comparator reset begins at P2D rise, which leaves each
# latch the longest time to resolve. In one mismatch sample a latch changed its decision inside the
# reset, so a read after P2D rise is not safe.
# Only the S reset and the comparator reset work in P2 there, so P2 is halved to save time. The
# warm-up lets the common-mode loops of OTA2 settle, which move the outer thresholds by up to 50 mV.
QUANT_WARMUP = 8
QUANT_RAMP = (-1.05, 1.05, 0.05)
QUANT_P2 = 0.5
QUANT_RELTOL = 1e-3
# With 6 ns the middle comparators no longer resolved at zero input.
QUANT_MAXSTEP = "2n"
QUANT_FINE = 1
QUANT_READ = 1e-9
QUANT_DRIFT = 4
IDEAL_THRESHOLDS = tuple(0.25 * k - 0.875 for k in range(8))


def log(text):
    print(f"model_params: {text}", flush=True)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "" and name != "SEED":
        sys.exit(f"model_params: SIGNOFF_{name} is not set; run this bench through signoff sim or signoff run")
    return value


# Deck text

def fill(template, values):
    """The template with every @NAME@ replaced; an unknown or unfilled name is an error."""
    text = template
    for name, value in values.items():
        if f"@{name}@" not in text:
            raise MeasureError(f"the deck has no placeholder @{name}@")
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise MeasureError(f"the deck leaves {', '.join(sorted(set(left)))} unfilled")
    return text


def pwl(points):
    """PWL pairs on continuation lines."""
    pairs = [f"{when:.6e} {level:.6g}" for when, level in points]
    return "\n+ ".join(" ".join(pairs[row:row + 6]) for row in range(0, len(pairs), 6))


def staircase(levels, changes, edge=EDGE):
    """Points of a waveform that holds levels[n] from changes[n] on, with edges of the given length."""
    if len(changes) != len(levels) - 1 or np.any(np.diff(changes) <= edge):
        raise MeasureError("a staircase needs one change between each pair of levels, in order")
    points = [(0.0, levels[0])]
    for level, when in zip(levels[1:], changes):
        points += [(when, points[-1][1]), (when + edge, level)]
    return points


@dataclass
class Clock:
    starts: np.ndarray
    lows: np.ndarray
    highs: np.ndarray

    @property
    def rises(self):
        return self.starts + self.lows

    @property
    def stop(self):
        return float(self.starts[-1] + self.lows[-1] + self.highs[-1])


def clock(low_scales, high_scales=None):
    """Cycle timing of a clock that is low (P2) first, each half scaled from half a period."""
    lows = np.asarray(low_scales, dtype=float) * PERIOD / 2
    highs = np.ones_like(lows) * PERIOD / 2 if high_scales is None else np.asarray(high_scales, dtype=float) * PERIOD / 2
    starts = np.concatenate([[0.0], np.cumsum(lows + highs)[:-1]])
    return Clock(starts, lows, highs)


def clock_points(timing, vdd):
    points = [(0.0, 0.0)]
    for rise, high in zip(timing.rises, timing.highs):
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    return points


def strobe_marks(timing):
    """A source whose corners put time points every 0.5 ns while the comparators decide.

    Without them the step runs to 1.6 ns straight across the strobe, and the latches resolve at random.
    The window runs from 2.5 to 14 ns after each falling clock edge, as in the modulator bench.
    """
    corners = [start + 2.5e-9 + 0.5e-9 * mark for start in timing.starts[1:] + EDGE for mark in range(24)]
    corners.append(timing.stop + 2.5e-9 + EDGE)
    corners += [corners[-1] + 0.5e-9 * mark for mark in range(1, 24)]
    return "vmarks marks 0 pwl(" + pwl([(when, index % 2) for index, when in enumerate(corners)]) + ")\nrmarks marks 0 1meg"


def child_seconds():
    spent = os.times()
    return spent.children_user + spent.children_system


def run(folder, name, text):
    """Run one deck in batch and return its log; any error line or exit status fails."""
    (folder / f"{name}.sp").write_text(text)
    began = child_seconds()
    with (folder / f"{name}.log").open("w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    log(f"{name}: {child_seconds() - began:.1f} s of CPU")
    lines = (folder / f"{name}.log").read_text(errors="replace").splitlines()
    failed = [line for line in lines if FAILURE.search(line)]
    if done.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed on {name} ({failed[0].strip() if failed else f'exit {done.returncode}'}); "
                           f"see {folder / (name + '.log')}")
    return lines


def printed(lines, name):
    """The value that ngspice printed as 'name = value'; exactly one is expected."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)")
    values = [match.group(1) for line in lines if (match := pattern.match(line))]
    if len(values) != 1:
        raise MeasureError(f"the log prints {name} {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"the log prints {name} as {values[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"the log prints {name} as {values[0]}")
    return value


# Waveform readings

def read_table(path, names):
    """Columns of a wrdata file whose first column is a sweep (frequency, v-sweep), by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines)} lines")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} has an unreadable line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} has rows of unequal width or a value that is not finite")
    return {name: rows[:, index] for index, name in enumerate(header)}


def phase_samples(time, values, phase, threshold, count, rising=False):
    """Values at each edge of a phase; exactly count edges must be found."""
    found = edges(time, phase, threshold, rising=rising)
    if len(found) != count:
        raise MeasureError(f"{len(found)} phase edges where {count} cycles were simulated")
    return found, sample(time, values, found)


def unit_gains(base_steps, flip_steps, flip_changes, reference):
    """C_k/Ci1 of each unit from the x1 step change when its SEL moves by flip_changes[k] (+-2 in sign units)."""
    base = np.asarray(base_steps, dtype=float)
    flips = np.asarray(flip_steps, dtype=float)
    changes = np.asarray(flip_changes, dtype=float)
    if base.size == 0 or flips.shape != (UNITS,) or changes.shape != (UNITS,) or not reference > 0:
        raise MeasureError("unit gains need base steps, one flip per unit and a positive reference")
    if not (np.all(np.isfinite(base)) and np.all(np.isfinite(flips))) or np.any(np.abs(changes) != 2):
        raise MeasureError("a unit step is not finite, or a flip is not a single unit")
    gains = -(flips - base.mean()) / (changes * reference)
    if np.any(gains <= 0) or np.any(gains >= 1):
        raise MeasureError(f"unit gains {np.round(gains, 4).tolist()} lie outside 0 to 1")
    return gains


def leak_slope(levels, steps):
    """Fraction of x1 lost per cycle, from a straight line of the steps against x1 before them."""
    levels, steps = np.asarray(levels, dtype=float), np.asarray(steps, dtype=float)
    if levels.shape != steps.shape or levels.size < 3 or not (np.all(np.isfinite(levels)) and np.all(np.isfinite(steps))):
        raise MeasureError("the leak needs three or more finite steps with their levels")
    if np.ptp(levels) < 0.05:
        raise MeasureError(f"the leak needs levels at least 50 mV apart, not {1e3 * np.ptp(levels):.1f} mV")
    return float(-np.polyfit(levels, steps, 1)[0])


def leak(base_steps, hold_step, held):
    """Fraction of the held output lost per cycle, from half-code steps at zero and at a held level."""
    base = np.asarray(base_steps, dtype=float)
    if base.size == 0 or not np.all(np.isfinite(base)) or not math.isfinite(hold_step) or abs(held) < 0.05:
        raise MeasureError("the leak needs finite base steps and a hold step at 50 mV or more")
    return float((base.mean() - hold_step) / held)


def corrected(steps, previous, lost):
    """Steps as they would be from an output at zero, given the fraction lost per cycle."""
    steps, previous = np.asarray(steps, dtype=float), np.asarray(previous, dtype=float)
    if steps.shape != previous.shape or not (np.all(np.isfinite(steps)) and np.all(np.isfinite(previous))):
        raise MeasureError("each step needs the finite output level before it")
    return steps + lost * previous


def input_gain(inputs, steps):
    """Inputs ascending with their x1 steps; five or more across -0.71 to +0.71 V."""
    inputs, steps = np.asarray(inputs, dtype=float), np.asarray(steps, dtype=float)
    if inputs.shape != steps.shape or inputs.size < 5 or not np.all(np.isfinite(steps)):
        raise MeasureError("input gain needs five or more finite steps, one per input")
    order = np.argsort(inputs)
    if np.any(np.diff(inputs[order]) <= 0) or inputs.min() > -0.71 + 1e-9 or inputs.max() < 0.71 - 1e-9:
        raise MeasureError("inputs must be distinct and reach -0.71 and +0.71 V")
    return inputs[order], steps[order]


def fit_residual(inputs, steps, degree=1):
    """Largest distance of the steps from their least-squares polynomial of the given degree."""
    inputs, steps = np.asarray(inputs, dtype=float), np.asarray(steps, dtype=float)
    if inputs.shape != steps.shape or inputs.size <= degree + 1:
        raise MeasureError(f"a fit of degree {degree} needs more than {degree + 1} points")
    return float(np.max(np.abs(steps - np.polyval(np.polyfit(inputs, steps, degree), inputs))))


def gain_slope(inputs, steps):
    """Slope of a straight-line fit of x1 step against input."""
    return float(np.polyfit(inputs, steps, 1)[0])


def settling_error(fast, reference):
    """Signed fraction of the reference step not reached in the fast one; positive when short."""
    if not (math.isfinite(fast) and math.isfinite(reference)) or abs(reference) < 1e-3:
        raise MeasureError(f"settling needs a finite reference step, not {reference}")
    return 1 - fast / reference


def slowest(rates):
    """The smallest of the slew rates, which must all be finite and positive."""
    rates = np.asarray(rates, dtype=float)
    if rates.size == 0 or not np.all(np.isfinite(rates)) or np.any(rates <= 0):
        raise MeasureError("no finite positive slew rate to pick from")
    return float(rates.min())


def slew_rate(time, values, start, stop, window=SLEW_WINDOW):
    """Largest rate of change, in V/s, over any window inside start to stop."""
    if not stop - start > 2 * window:
        raise MeasureError(f"the slew window {start:g} to {stop:g} s is shorter than twice {window:g} s")
    grid = np.arange(start, stop - window, window / 8)
    rise = sample(time, values, grid + window) - sample(time, values, grid)
    return float(np.max(np.abs(rise)) / window)


def open_loop(drive_in, drive_out, span=GAIN_SPAN, swing=SWING):
    """Offset-free transfer and the gain at zero output from a unity-feedback sweep.

    vin is shifted by its value at zero output, so the transfer passes through the origin, and the gain
    is the slope of a straight line through the points within span of zero output.
    """
    vin, vout = np.asarray(drive_in, dtype=float), np.asarray(drive_out, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 5 or not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("the transfer needs five or more finite points")
    if np.any(np.diff(vin) <= 0) or np.any(np.diff(vout) < 0):
        raise MeasureError("the transfer is not ascending in vin and vout")
    if vout.min() > -swing or vout.max() < swing:
        raise MeasureError(f"the output covers {vout.min():.3f} to {vout.max():.3f} V, less than +-{swing} V")
    zero = float(np.interp(0.0, vout, vin))
    near = np.abs(vout) <= span
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"fewer than three points lie within {span} V of zero output")
    gain = float(np.polyfit(vin[near] - zero, vout[near], 1)[0])
    if not gain > 1:
        raise MeasureError(f"the gain at zero output is {gain:g}")
    return vin - zero, vout, gain


def band_power(frequency, density, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """Integral of the squared density (V/sqrt(Hz)) from low to high, in V^2."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("a noise spectrum needs two or more points")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum is not finite, positive and ascending in frequency")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(grid, frequency, density ** 2)
    return float(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2))


def density_at(frequency, density, at):
    """Squared density (V^2/Hz) at one frequency, interpolated on log scales."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a noise spectrum needs two or more points ascending in frequency")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {at:g} Hz")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise MeasureError("a noise density is not finite and positive")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density ** 2))))


def device_noise_names(subckt_text, instance):
    """Instance name and ngspice noise vector of every kit device of a subcircuit placed as instance."""
    names = {}
    for line in subckt_text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        models = [word for word in words[1:] if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise MeasureError(f"no single kit model on the line of {words[0]}")
        names[words[0]] = f"onoise.m.{instance}.{words[0].lower()}.m{models[0]}"
    if not names:
        raise MeasureError(f"no devices found for {instance}")
    return names


def noise_split(table, devices, chopped, band=NOISE_BAND, chop_hz=CHOP_HZ, tolerance=NOISE_SUM_TOLERANCE):
    """In-band input noise outside the choppers, its chopped equivalent, and each device's share.

    table holds the frequency, inoise_spectrum, onoise_spectrum and one output density per device
    (all V/sqrt(Hz)), devices maps instance names to their columns, and chopped names the devices
    between the choppers. Each device is referred to the input by the gain onoise/inoise. The
    chopped devices count at their input density at chop_hz over the band; everything else in the
    total, other circuits' devices included, counts over the band. The devices may not add up to
    more than the total, beyond the tolerance.
    """
    missing = [name for name in chopped if name not in devices]
    if missing:
        raise MeasureError(f"the chopped devices {', '.join(missing)} are not in the amplifier")
    frequency = np.asarray(table["frequency"], dtype=float)
    total_in = np.asarray(table["inoise_spectrum"], dtype=float)
    total_out = np.asarray(table["onoise_spectrum"], dtype=float)
    if not (np.all(np.isfinite(total_in)) and np.all(total_in > 0) and np.all(np.isfinite(total_out))):
        raise MeasureError("the total noise densities are not finite and positive")
    gain = total_out / total_in
    referred = {name: np.asarray(table[column], dtype=float) / gain for name, column in devices.items()}

    # check that the devices add up to no more than the total
    summed = np.sum([values ** 2 for values in referred.values()], axis=0)
    excess = float(np.max(summed / total_in ** 2)) - 1
    if not math.isfinite(excess) or excess > tolerance:
        raise MeasureError(f"the devices add up to {100 * excess:+.1f} % over the total noise")

    width = band[1] - band[0]
    shares = {name: band_power(frequency, values, *band) for name, values in referred.items()}
    inside = sum(shares[name] for name in chopped)
    chopped_v2 = width * sum(density_at(frequency, referred[name], chop_hz) for name in chopped)
    total = band_power(frequency, total_in, *band)
    return total - inside, chopped_v2, shares, total


def decisions(levels, high):
    """Comparator outputs as booleans; a level between 20 % and 80 % of high is garbled."""
    levels = np.asarray(levels, dtype=float)
    if not np.all(np.isfinite(levels)) or np.any((levels > 0.2 * high) & (levels < 0.8 * high)):
        raise MeasureError(f"a comparator output sits between 20% and 80% of {high:g} V")
    return levels > high / 2


def resolved(levels, high):
    """Comparator outputs as booleans, with a mask of those still between 20 % and 80 % of high."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise MeasureError("a comparator output is missing or not finite")
    return levels > high / 2, (levels > 0.2 * high) & (levels < 0.8 * high)


def comparator_threshold(inputs, decided, unsettled):
    """Threshold of one comparator along an ascending ramp, and the index of the step it was taken at.

    A comparator that has not resolved at a step sits within its metastable window of the threshold,
    so that step's input is the threshold. The other steps must still bracket it.
    """
    inputs, decided, unsettled = (np.asarray(values) for values in (inputs, decided, unsettled))
    if unsettled.shape != inputs.shape or np.count_nonzero(unsettled) > 1:
        raise MeasureError(f"the comparator did not resolve at {np.count_nonzero(unsettled)} steps of one ramp")
    if not np.any(unsettled):
        threshold, low, _ = flip_point(inputs, decided)
        return threshold, int(np.searchsorted(inputs, low))
    index = int(np.argmax(unsettled))
    _, low, high = flip_point(inputs[~unsettled], decided[~unsettled])
    if not low < inputs[index] < high:
        raise MeasureError(f"the comparator did not resolve at {inputs[index]:+.4f} V, outside its flip from {low:+.4f} to {high:+.4f} V")
    return float(inputs[index]), index


def flip_point(inputs, decided):
    """Midpoint between the last input that decides 0 and the first that decides 1, on an ascending ramp."""
    inputs, decided = np.asarray(inputs, dtype=float), np.asarray(decided, dtype=bool)
    if inputs.size < 2 or decided.shape != inputs.shape or np.any(np.diff(inputs) <= 0):
        raise MeasureError("a flip needs an ascending ramp with one decision per step")
    changes = np.nonzero(decided[1:] != decided[:-1])[0]
    if len(changes) != 1 or decided[0] or not decided[-1]:
        raise MeasureError(f"the decisions {decided.astype(int).tolist()} do not go from 0 to 1 exactly once")
    index = changes[0]
    return float((inputs[index] + inputs[index + 1]) / 2), float(inputs[index]), float(inputs[index + 1])


def summer_gain(y, s):
    """Slope and intercept of S against y by least squares."""
    y, s = np.asarray(y, dtype=float), np.asarray(s, dtype=float)
    if y.shape != s.shape or y.size < 3 or np.ptp(y) == 0 or not np.all(np.isfinite(s)):
        raise MeasureError("the summer gain needs three or more finite points over a range of y")
    slope, intercept = np.polyfit(y, s, 1)
    if not slope > 0:
        raise MeasureError(f"the summer gain is {slope:g}")
    return float(slope), float(intercept)


# C1 from the netlist

MIM = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.IGNORECASE)


def mim_size(rest):
    sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+)", rest, re.IGNORECASE))
    try:
        return float(sizes["w"]), float(sizes["l"])
    except (KeyError, ValueError):
        raise MeasureError(f"a MIM capacitor without a numeric w and l: {rest.strip()}") from None


def c1_units(netlist_text):
    """Drawn w and l of the P-side C1 units of nemsd_int1, extracted or schematic."""
    lines = netlist_text.splitlines()
    extracted = [mim_size(match.group(3)) for line in lines if (match := MIM.match(line.strip()))
                 and match.group(1).lower() == "xcore_topp"]
    if extracted:
        if len(extracted) != UNITS:
            raise MeasureError(f"the netlist holds {len(extracted)} C1 units on the P side, not {UNITS}")
        return extracted

    # schematic: one unit subcircuit, placed once per unit
    inside, unit = False, []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "nemsd_int1_unit"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and (match := MIM.match(line.strip())) and match.group(1).upper() == "TOPP":
            unit.append(mim_size(match.group(3)))
    placed = sum(1 for line in lines if line.split() and line.split()[-1] == "nemsd_int1_unit" and line.startswith("X"))
    if len(unit) != 1 or placed != UNITS:
        raise MeasureError(f"no C1 units found in the netlist ({len(unit)} unit capacitors, {placed} units placed)")
    return unit * UNITS


def subcircuit(text, name):
    """One .subckt block of a netlist, by name; the kit closes its cells with a bare .ends."""
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends(?: {name})?[ \t]*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"no subcircuit {name}")
    return match.group(0)


def cell_parameters(text):
    """The .param lines of a cell file that stand outside its subcircuits."""
    lines, inside = [], False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif word == ".param" and not inside:
            lines.append(line)
    return "\n".join(lines)


# Parameter file

def check_params(params):
    """Refuse a parameter set with a missing key, a wrong type, a value that is not finite or a wrong length."""
    def number(path, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path} is {value!r}, not a finite number")

    def numbers(path, values, length=None, least=None):
        if not isinstance(values, list) or (length and len(values) != length) or (least and len(values) < least):
            raise MeasureError(f"{path} has the wrong length")
        for index, value in enumerate(values):
            number(f"{path}[{index}]", value)

    shape = {"corner": str, "sample": int, "temperature_c": float, "clock_hz": float, "reference_v": float}
    for key, kind in shape.items():
        if key not in params:
            raise MeasureError(f"{key} is missing")
        if kind is str and not isinstance(params[key], str) or kind is int and (not isinstance(params[key], int) or isinstance(params[key], bool)):
            raise MeasureError(f"{key} is not a {kind.__name__}")
        if kind is float:
            number(key, params[key])
    for group, keys in {"int1": ("dac_unit_gain", "input_gain", "dc_gain", "transfer", "slew_v_per_s", "settle_error",
                                 "offset_v", "chopped_offset_v", "summing_cap_f", "noise_v2", "chopped_noise_v2", "c1_f"),
                        "int2": ("gain", "dc_gain", "transfer", "settle_error", "noise_v2"),
                        "summer": ("gain",), "quantizer": ("thresholds_v",), "supply": ("u_v", "coefficient")}.items():
        if not isinstance(params.get(group), dict):
            raise MeasureError(f"{group} is missing")
        for key in keys:
            if key not in params[group]:
                raise MeasureError(f"{group}.{key} is missing")
            value = params[group][key]
            path = f"{group}.{key}"
            if key == "dac_unit_gain":
                numbers(path, value, length=UNITS)
            elif key == "thresholds_v":
                numbers(path, value, length=8)
                if any(b <= a for a, b in zip(value, value[1:])):
                    raise MeasureError(f"{path} is not ascending")
            elif path == "supply.u_v":
                numbers(path, value, least=5)
                if any(b <= a for a, b in zip(value, value[1:])):
                    raise MeasureError(f"{path} is not ascending")
            elif path == "supply.coefficient":
                numbers(path, value, length=len(params[group]["u_v"]))
            elif key in ("input_gain", "transfer"):
                first, second = ("u_v", "step_v") if key == "input_gain" else ("vin_v", "vout_v")
                if not isinstance(value, dict) or first not in value or second not in value:
                    raise MeasureError(f"{path} needs {first} and {second}")
                numbers(f"{path}.{first}", value[first], least=5)
                numbers(f"{path}.{second}", value[second], length=len(value[first]))
                if any(b <= a for a, b in zip(value[first], value[first][1:])):
                    raise MeasureError(f"{path}.{first} is not ascending")
            else:
                number(path, value)
                if key in ("summing_cap_f", "chopped_noise_v2", "noise_v2") and value < 0:
                    raise MeasureError(f"{path} is negative")
    return params


# Benches

def code(count):
    """SEL of units 0 to 7 with the lowest count units high."""
    return tuple(1 if unit < count else 0 for unit in range(UNITS))


@dataclass(frozen=True)
class Cycle:
    """One clock cycle of the first-integrator deck; supply is VDDA's offset from the corner's level."""
    role: str
    u: float
    sel: tuple
    scale: float = 1
    supply: float = 0.0


def input_code(u):
    """The code whose DAC level equals the input, so that x1 holds near zero."""
    count = (u / 0.25 + 4)
    if abs(count - round(count)) > 1e-9 or not 0 <= round(count) <= UNITS:
        raise MeasureError(f"no code has the DAC level of u = {u:g} V")
    return code(int(round(count)))


def input_block(supply):
    """An entry cycle and two chopper pairs at each input, with VDDA offset by supply.

    The entry cycle is dropped, because its step keeps about 0.5 mV per volt of the input before it.
    """
    cycles = []
    for u in INPUT_ORDER_V:
        cycles += [Cycle(f"entry{u:+.2f}", u, input_code(u), 1, supply)]
        cycles += [Cycle(f"input{u:+.2f}", u, input_code(u), 1, supply)] * INPUT_REPEAT
    return cycles


def int1_sequence(supply_step=0.0):
    """Cycles of the first-integrator deck, in order.

    Reset and settling come first, then the full-scale steps, the unit flips and the input steps at
    the corner's supply, and with a supply step the input steps again after VDDA has moved. Every
    unit flip falls in the chopper state of the base cycles that it is compared with, the half-code
    cycles at zero input. The full-scale swing and its reference with P2 doubled start in the same
    state, so the swings see the same chopped offset.
    """
    cycles = [Cycle("reset", 0.0, HALF_CODE)] * RESET_CYCLES + [Cycle("settle", 0.0, HALF_CODE)] * SETTLE_CYCLES

    # full-scale steps, then back to x1 near zero
    cycles += [Cycle("lead", 0.0, code(2)), Cycle("fill-", 0.0, code(8)), Cycle("fill+", 0.0, code(0)),
               Cycle("fast-", 0.0, code(8)), Cycle("fast+", 0.0, code(0)), Cycle("slow-", 0.0, code(8), STRETCH),
               Cycle("slow+", 0.0, code(0), STRETCH), Cycle("return", 0.0, code(6))]

    # unit flips, each up flip followed by a hold and a down flip back to zero
    # A step keeps about 0.5 mV per volt of the step before it, so the cycle after a large step is
    # not used, and the first flip is held for two more cycles that the leak is read from.
    cycles += [Cycle("clear", 0.0, HALF_CODE), Cycle("clear", 0.0, HALF_CODE)]
    for up, down in FLIP_PAIRS:
        holds = ["hold", "hold-clean", "hold-clean"] if up == FLIP_PAIRS[0][0] else ["hold"]
        for unit, after in ((up, holds), (down, ["clear"])):
            sel = list(HALF_CODE)
            sel[unit] = 1 - sel[unit]
            cycles += [Cycle(f"flip{unit}", 0.0, tuple(sel))] + [Cycle(role, 0.0, HALF_CODE) for role in after]
    cycles += [Cycle("base", 0.0, HALF_CODE)]

    # input steps, at the corner's supply and after the supply step
    cycles += input_block(0.0)
    if supply_step:
        cycles += [Cycle("ramp", 0.0, HALF_CODE, 1, 0.0)] + [Cycle("resettle", 0.0, HALF_CODE, 1, supply_step)] * (SUPPLY_SETTLE - 1)
        cycles += input_block(supply_step)
    return cycles


def chopper_states(cycles):
    """0 or 1 for each cycle from the reset release on, and -1 in reset.

    The chopper flop is cleared while RST_N is low and toggles at every P1 rise, and the release falls
    in the last P1 of reset, so the first cycle after it works in state 0.
    """
    released = [index - RESET_CYCLES for index in range(len(cycles))]
    return [-1 if count < 0 else count % 2 for count in released]


def chopper_check(levels, states, high):
    """Refuse a run in which CH, read in each cycle's P2, is not the state that the sequence assumes."""
    levels, states = np.asarray(levels, dtype=float), np.asarray(states)
    if levels.shape != states.shape or not np.all(np.isfinite(levels)):
        raise MeasureError("the chopper check needs one finite CH level a cycle")
    wrong = [index for index, (level, state) in enumerate(zip(levels, states))
             if state >= 0 and not (level > 0.8 * high if state else level < 0.2 * high)]
    if wrong:
        raise MeasureError(f"CH is not in the expected state in cycles {wrong}")


def supply_points(timing, vdd, cycles):
    """VDDA, moved linearly in P1 of the cycle before each change, while OTA1 idles."""
    points = [(0.0, vdd + cycles[0].supply)]
    for index in range(len(cycles) - 1):
        level, following = cycles[index].supply, cycles[index + 1].supply
        if following != level:
            start = timing.rises[index] + SUPPLY_RAMP[0]
            points += [(start, vdd + level), (start + SUPPLY_RAMP[1], vdd + following)]
    return points


def chopper_points(timing, vdd, cycles, inverted=False):
    """CH low through reset and toggled CH_DELAY after each clock rise from the one after the release."""
    level = vdd if inverted else 0.0
    points = [(0.0, level)]
    for index in range(RESET_CYCLES, len(cycles) - 1):
        when = timing.rises[index] + CH_DELAY
        points += [(when, level), (when + EDGE, vdd - level)]
        level = vdd - level
    return points


def reset_points(timing, vdd):
    release = timing.rises[RESET_CYCLES - 1] + timing.highs[RESET_CYCLES - 1] / 2
    return [(0.0, 0.0), (release, 0.0), (release + EDGE, vdd)]


def int1_deck(corner, cycles, output, reltol, maxstep):
    timing = clock([cycle.scale for cycle in cycles])
    vdd, vcm = corner["vdd"], corner["vcm"]

    # Change the input in the middle of each P2 and SEL late in each P1, for the next cycle
    input_changes = timing.starts[:-1] + timing.lows[:-1] / 2
    sel_changes = timing.rises[:-1] + 0.8 * timing.highs[:-1]
    inputs = [cycle.u for cycle in cycles]
    sources = []
    for unit in range(UNITS):
        levels = [vdd * cycle.sel[unit] for cycle in cycles]
        sources.append(f"vsel{unit} selsource{unit} 0 pwl({pwl(staircase(levels, sel_changes))})\nrsel{unit} selsource{unit} sel{unit} 100")
    stop = timing.starts[-1] + timing.lows[-1] + 25e-9
    template = (DECKS / "int1_steps.sp").read_text()
    return fill(template, {
        "HEADER": corner["header"], "NETLIST": corner["netlist"], "VDDA": pwl(supply_points(timing, vdd, cycles)),
        "CLOCK": pwl(clock_points(timing, vdd)), "RESET": pwl(reset_points(timing, vdd)),
        "CH": pwl(chopper_points(timing, vdd, cycles)), "CHB": pwl(chopper_points(timing, vdd, cycles, inverted=True)),
        "INP": pwl(staircase([vcm + u / 2 for u in inputs], input_changes)),
        "INN": pwl(staircase([vcm - u / 2 for u in inputs], input_changes)),
        "SEL": "\n".join(sources), "RELTOL": f"{reltol:g}", "STOP": f"{stop:.6e}",
        "MAXSTEP": maxstep, "OUTPUT": output}), timing


def int1_run(folder, corner, cycles, name="int1_steps", reltol=INT1_RELTOL, maxstep=INT1_MAXSTEP):
    """Waveforms, P2A falls, x1 and OTA1's output common mode at each fall, one of each a cycle."""
    text, timing = int1_deck(corner, cycles, f"{name}.txt", reltol, maxstep)
    run(folder, name, text)
    waves = read_waveforms(folder / f"{name}.txt", ["v(x1p)", "v(x1n)", "v(p2a)", "v(p2d)", "v(ch)"])
    x1 = waves["v(x1p)"] - waves["v(x1n)"]
    falls, samples = phase_samples(waves["time"], x1, waves["v(p2a)"], corner["vdd"] / 2, len(cycles))
    common = sample(waves["time"], (waves["v(x1p)"] + waves["v(x1n)"]) / 2, falls - CM_BEFORE)
    chopper_check(sample(waves["time"], waves["v(ch)"], falls - 1e-9), chopper_states(cycles), corner["vdd"])
    return waves, x1, falls, samples, common


def settled(common, level, used, tolerance=CM_TOLERANCE, amplifier="OTA1", against="VCM"):
    """Refuse a run in which any used cycle ends with the common mode more than tolerance from level."""
    common = np.asarray(common, dtype=float)
    used = np.asarray(used, dtype=int)
    if common.ndim != 1 or used.size == 0 or np.any(used < 0) or np.any(used >= common.size) or not np.all(np.isfinite(common[used])):
        raise MeasureError(f"the common-mode check of {amplifier} needs a finite level for every used cycle")
    outside = [int(index) for index in used if abs(common[index] - level) > tolerance]
    if outside:
        worst = max(outside, key=lambda index: abs(common[index] - level))
        raise MeasureError(f"{amplifier}'s output common mode is more than {1e3 * tolerance:g} mV from {against} in used cycles "
                           f"{outside} (cycle {worst}: {1e3 * (common[worst] - level):+.2f} mV)")


def settled_level(common, used, last=SETTLED_LAST):
    """The settled common mode, the median of the last used cycles."""
    common = np.asarray(common, dtype=float)[np.asarray(used, dtype=int)]
    if common.size < last or not np.all(np.isfinite(common[-last:])):
        raise MeasureError(f"the settled common mode needs {last} or more finite cycles")
    return float(np.median(common[-last:]))


def dac_level(sel, gains, reference):
    """DAC level of a SEL pattern from the unit gains, each unit +1 when high and -1 when low."""
    signs = np.where(np.asarray(sel) == 1, 1.0, -1.0)
    return float(np.dot(signs, gains) * reference)


def agreeing_mean(values, tolerance, what):
    """Mean of two chopper pairs, which must agree within tolerance."""
    values = np.asarray(values, dtype=float)
    if values.size < 4 or values.size % 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} needs two or more whole chopper pairs of finite values")
    pairs = values.reshape(-1, 2).mean(axis=1)
    if np.ptp(pairs) > tolerance:
        raise MeasureError(f"{what}: chopper pairs spread by {np.ptp(pairs):.3g} against {tolerance:.3g}")
    return float(pairs.mean())


def supply_per_cycle(nominal, moved, delta, gain):
    """Input-referred step change per volt of VDDA, one row per input and one value per cycle.

    nominal and moved hold the corrected steps of each input cycle by cycle, in the same chopper
    states, before and after the supply moved by delta.
    """
    nominal, moved = np.asarray(nominal, dtype=float), np.asarray(moved, dtype=float)
    if nominal.ndim != 2 or nominal.shape != moved.shape or nominal.shape[1] < 4 or nominal.shape[1] % 2:
        raise MeasureError("the supply coefficient needs equal rows of two or more chopper pairs before and after the step")
    if not (np.all(np.isfinite(nominal)) and np.all(np.isfinite(moved))) or not delta or not gain > 0:
        raise MeasureError("the supply coefficient needs finite steps, a supply step and a positive gain")
    return (moved - nominal) / delta / gain


def supply_figures(per_cycle, agree=SUPPLY_AGREE, floor=SUPPLY_FLOOR):
    """Mean of each row's chopper pairs, taken only when the pairs agree within agree of the larger
    pair, or of floor when both are smaller."""
    per_cycle = np.asarray(per_cycle, dtype=float)
    if per_cycle.ndim != 2 or per_cycle.shape[1] < 4 or per_cycle.shape[1] % 2 or not np.all(np.isfinite(per_cycle)):
        raise MeasureError("the supply figures need rows of two or more whole chopper pairs")
    pairs = per_cycle.reshape(per_cycle.shape[0], -1, 2).mean(axis=2)
    for row, values in enumerate(pairs):
        bound = agree * max(np.max(np.abs(values)), floor)
        if np.ptp(values) > bound:
            raise MeasureError(f"the supply coefficients of input {row} spread over chopper pairs "
                               f"{' '.join(f'{value:+.3e}' for value in values)}, more than {bound:.2e}")
    return pairs.mean(axis=1)


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("the largest value needs one or more finite values")
    return float(values[np.argmax(np.abs(values))])


def supply_step(vdd):
    """The supply step, towards 1.8 V."""
    return SUPPLY_STEP if vdd < 1.85 else -SUPPLY_STEP


def measure_int1(folder, corner, params, supply=True):
    reference, vcm = corner["vrefp"] - corner["vrefn"], corner["vcm"]
    delta = supply_step(corner["vdd"]) if supply else 0.0
    cycles = int1_sequence(delta)
    states = chopper_states(cycles)
    log(f"int1: {len(cycles)} cycles of the first integrator, RST_N low for {RESET_CYCLES}, reltol {INT1_RELTOL:g}"
        + (f", VDDA {delta:+g} V from cycle {next(i for i, c in enumerate(cycles) if c.supply)}" if delta else ""))
    waves, x1, falls, samples, common = int1_run(folder, corner, cycles)

    # Print every cycle: x1 before it, its step and OTA1's output common mode at its end
    before = np.concatenate([[math.nan], samples[:-1]])
    raw = np.concatenate([[math.nan], np.diff(samples)])
    for index, cycle in enumerate(cycles):
        log(f"int1: cycle {index:3d} {cycle.role:12s} chopper {states[index]:+d} u {cycle.u:+.3f} V "
            f"SEL {''.join(map(str, cycle.sel[::-1]))} VDDA {corner['vdd'] + cycle.supply:.3f} "
            f"from x1 {1e3 * before[index]:+8.3f} mV step {1e3 * raw[index]:+9.4f} mV cm {1e3 * (common[index] - vcm):+7.2f} mV")

    # Check that the common mode has settled before the first used cycle and holds in every used cycle
    # At full-scale swing the common mode moves by up to about 16 mV with x1 (ff_1v9_105), so those
    # cycles are held only to a settled start and their range is printed.
    roles = [cycle.role for cycle in cycles]
    swinging = [index for index, role in enumerate(roles) if role in FULL_SCALE_ROLES]
    used = [index for index, role in enumerate(roles) if role not in ("reset", "settle", "ramp", "resettle", *FULL_SCALE_ROLES)]
    settled(common, vcm, [min(swinging) - 1, *used])
    log(f"int1: OTA1's output common mode within {1e3 * CM_TOLERANCE:g} mV of VCM from cycle {min(swinging) - 1} "
        f"in all {len(used)} used cycles at small swing, {1e3 * (min(common[used]) - vcm):+.2f} to {1e3 * (max(common[used]) - vcm):+.2f} mV, "
        f"and {1e3 * (min(common[swinging]) - vcm):+.2f} to {1e3 * (max(common[swinging]) - vcm):+.2f} mV at full-scale swing")

    # Refer every step to x1 at zero before it
    # The leak is the slope of the step against x1 over the clean half-code cycles at zero input, the
    # held flip near 0.23 V and the bases near zero, fitted in each chopper state and averaged.
    clean = [index for index, cycle in enumerate(cycles)
             if cycle.role in ("hold-clean", "base") or (cycle.role == "input+0.00" and not cycle.supply)]
    slopes = []
    for state in (0, 1):
        chosen = [index for index in clean if states[index] == state]
        slopes.append(leak_slope(before[chosen], raw[chosen]))
        log(f"int1: leak in chopper state {state} from cycles {chosen}: {slopes[-1]:.3e}")
    lost = float(np.mean(slopes))
    steps = np.concatenate([[math.nan], corrected(raw[1:], before[1:], lost)])
    log(f"int1: x1 loses {lost:.3e} of itself each cycle at half code")

    # unit gains against the clean bases of the flips' chopper state
    flips = [roles.index(f"flip{unit}") for unit in range(UNITS)]
    state = states[flips[0]]
    if {states[index] for index in flips} != {state}:
        raise MeasureError("the unit flips are not all in one chopper state")
    bases = [index for index in clean if states[index] == state and cycles[index].role != "hold-clean"]
    changes = [-2 if HALF_CODE[unit] else 2 for unit in range(UNITS)]
    log("int1: base steps " + " ".join(f"{1e3 * steps[index]:+.4f}" for index in bases) + f" mV, cycles {bases}, chopper state {state}")
    if np.ptp(steps[bases]) > INPUT_AGREE:
        raise MeasureError(f"the base steps spread by {1e6 * np.ptp(steps[bases]):.1f} uV")
    gains = unit_gains(steps[bases], steps[flips], changes, reference)
    for unit, gain in enumerate(gains):
        log(f"int1.dac_unit_gain[{unit}] = {gain:.6f}")

    # input curve from the same run, each input's step plus the DAC level of its code
    def input_steps(offset):
        rows = []
        for u in INPUTS_V:
            found = [index for index, cycle in enumerate(cycles) if cycle.role == f"input{u:+.2f}" and cycle.supply == offset]
            if len(found) != INPUT_REPEAT:
                raise MeasureError(f"{len(found)} input cycles at u = {u:+.2f} V")
            rows.append(found)
        return rows

    nominal = input_steps(0.0)
    curve = []
    for u, found in zip(INPUTS_V, nominal):
        level = dac_level(cycles[found[0]].sel, gains, reference)
        curve.append(agreeing_mean(steps[found], INPUT_AGREE, f"the input step at u = {u:+.2f} V") + level)
        log(f"int1: input {u:+.2f} V, chopper states {[states[index] for index in found]}, steps "
            + " ".join(f"{1e3 * steps[index]:+.4f}" for index in found) + f" mV, DAC level {level:+.6f} V")
    u_values, u_steps = input_gain(INPUTS_V, curve)
    slope = gain_slope(u_values, u_steps)
    log("int1.input_gain " + " ".join(f"{u:+.4f}:{step:+.7f}" for u, step in zip(u_values, u_steps)) + f" V, slope {slope:.6f}")
    log(f"int1: input slope {slope:.6f} against the sum of unit gains {np.sum(gains):.6f} "
        f"({100 * (slope / np.sum(gains) - 1):+.4f} %), input curve within {1e6 * fit_residual(u_values, u_steps):.2f} uV of a straight line")

    # settling and slew of the full-scale steps
    # The swing from a negative to a positive step is compared, so that the part of a step that
    # does not depend on the DAC (offset and injection, which P2 doubled also changes) drops out.
    fast = raw[roles.index("fast+")] - raw[roles.index("fast-")]
    slow = raw[roles.index("slow+")] - raw[roles.index("slow-")]
    if states[roles.index("fast-")] != states[roles.index("slow-")]:
        raise MeasureError("the full-scale swing and its reference start in different chopper states")
    error = settling_error(fast, slow)
    enables = edges(waves["time"], waves["v(p2d)"], corner["vdd"] / 2, rising=True)
    rates = []
    for role in ("fast-", "fast+"):
        cycle = roles.index(role)
        enable = enables[(enables > falls[cycle - 1]) & (enables < falls[cycle])]
        if len(enable) != 1:
            raise MeasureError(f"{len(enable)} P2D rises in the {role} cycle")
        rates.append(slew_rate(waves["time"], x1, enable[0], falls[cycle]))
    log(f"int1: full-scale swing {fast:+.6f} V at the real clock and {slow:+.6f} V with P2 doubled, "
        f"slew {rates[0]:.4g} and {rates[1]:.4g} V/s")
    params["int1"].update({"dac_unit_gain": [float(g) for g in gains],
                           "input_gain": {"u_v": u_values.tolist(), "step_v": u_steps.tolist()},
                           "settle_error": error, "slew_v_per_s": slowest(rates)})
    log(f"int1.settle_error = {error:.4e} (reltol {INT1_RELTOL:g})")
    log(f"int1.slew_v_per_s = {slowest(rates):.4e}")

    if not supply:
        params["supply"] = {"u_v": list(INPUTS_V), "coefficient": [0.0] * len(INPUTS_V)}
        log("supply.coefficient = 0.0 at every input, not measured; the caller leaves the supply effect off")
        return

    # supply coefficient, cycle by cycle in matching chopper states
    # A 1 kHz tone is 2560 times slower than the clock, so the settled steps after the supply step
    # give its coefficient. Each input's cycles are compared with those of the same input before the step.
    moved = input_steps(delta)
    for before_step, after_step in zip(nominal, moved):
        if [states[index] for index in before_step] != [states[index] for index in after_step]:
            raise MeasureError("the input cycles before and after the supply step are in different chopper states")
    per_cycle = supply_per_cycle([steps[row] for row in nominal], [steps[row] for row in moved], delta, slope)
    for u, row, found in zip(INPUTS_V, per_cycle, moved):
        log(f"int1: supply at u {u:+.2f} V, chopper states {[states[index] for index in found]}, cycles {found}, "
            "per cycle " + " ".join(f"{value:+.3e}" for value in row) + " V/V")
    figures = supply_figures(per_cycle)
    params["supply"] = {"u_v": list(INPUTS_V), "coefficient": [float(value) for value in figures]}
    log("supply.coefficient = " + " ".join(f"{u:+.2f}:{value:+.3e}" for u, value in zip(INPUTS_V, figures))
        + " V/V, input-referred and quasi-static")


def int2_reset_points(timing, vdd):
    """RST_N released in mid-P2, while OTA2 idles, ahead of the first P1 that it works in."""
    release = timing.starts[INT2_RESET] + timing.lows[INT2_RESET] / 2
    return [(0.0, 0.0), (release, 0.0), (release + EDGE, vdd)]


def measure_int2(folder, corner, params):
    x1_levels = [0.0] * (INT2_RESET + INT2_WARMUP) + list(INT2_STEPS_V)
    first = INT2_RESET + INT2_WARMUP
    highs = [STRETCH if index - first in INT2_SLOW else 1 for index in range(len(x1_levels))]
    timing = clock([1] * len(x1_levels), highs)
    vcm = corner["vcm"]

    # x1 must not move while P1A joins Cs2 to OTA2's summing node, and must hold until P2A has fallen.
    points = x1_points(timing, vcm, x1_levels)
    stop = timing.stop + 15e-9
    text = fill((DECKS / "int2_steps.sp").read_text(), {
        "HEADER": corner["header"], "NETLIST": corner["netlist"], "ROOT": ROOT,
        "CLOCK": pwl(clock_points(timing, corner["vdd"])), "RESET": pwl(int2_reset_points(timing, corner["vdd"])),
        "X1P": pwl(points["X1P"]), "X1N": pwl(points["X1N"]),
        "RELTOL": f"{INT2_RELTOL:g}", "STOP": f"{stop:.6e}", "MAXSTEP": INT2_MAXSTEP, "OUTPUT": "int2_steps.txt"})
    log(f"int2: {len(x1_levels)} cycles of the second integrator, RST_N low for {INT2_RESET}")
    run(folder, "int2_steps", text)
    waves = read_waveforms(folder / "int2_steps.txt", ["v(x2p)", "v(x2n)", "v(p1a)", "v(p2a)"])
    x2 = waves["v(x2p)"] - waves["v(x2n)"]

    # x2 and OTA2's output common mode at each P1A fall, which ends the P1 of each cycle
    found = edges(waves["time"], waves["v(p1a)"], corner["vdd"] / 2, rising=False)
    found = found[found > timing.rises[0]]
    if len(found) != len(x1_levels):
        raise MeasureError(f"{len(found)} P1A falls in {len(x1_levels)} cycles")
    samples = sample(waves["time"], x2, found)
    common = sample(waves["time"], (waves["v(x2p)"] + waves["v(x2n)"]) / 2, found - CM_BEFORE)
    before, raw = samples[:-1], np.diff(samples)
    levels = np.array(x1_levels[1:])
    for index, (level, held, step, high) in enumerate(zip(levels, before, raw, highs[1:]), start=1):
        log(f"int2: cycle {index:2d} x1 {level:+.3f} V from x2 {1e3 * held:+8.2f} mV, P1 x{high}, x2 step {1e3 * step:+9.3f} mV, "
            f"cm {1e3 * (common[index] - vcm):+7.2f} mV")

    # Check that every used cycle, from the base step on, ends with the common mode settled
    # OTA2's common mode settles up to about 30 mV from VCM (ff_1v9_105), so it is held against
    # its own settled level, and its distance from VCM is printed.
    offset = first - 1
    used = list(range(offset, len(x1_levels)))
    level = settled_level(common, used)
    settled(common, level, used, amplifier="OTA2", against="its settled level")
    log(f"int2: OTA2's output common mode within {1e3 * CM_TOLERANCE:g} mV of its settled level from cycle {offset}, "
        f"which is {1e3 * (level - vcm):+.2f} mV from VCM; used cycles {1e3 * (min(common[used]) - vcm):+.2f} to "
        f"{1e3 * (max(common[used]) - vcm):+.2f} mV")

    # refer the steps to x2 at zero, then compare the fast and doubled steps
    lost = leak(raw[offset - 1:offset], raw[offset + INT2_HOLD], before[offset + INT2_HOLD])
    steps = corrected(raw, before, lost)
    slow = [offset + index for index in INT2_SLOW]
    fast = [offset + index for index in INT2_FAST]
    if np.any(levels[fast] != levels[slow]):
        raise MeasureError("the fast and reference steps of int2 differ in x1")
    gain = float(np.mean(steps[slow] / levels[slow]))
    error = settling_error(raw[fast[1]] - raw[fast[0]], raw[slow[1]] - raw[slow[0]])
    params["int2"].update({"gain": gain, "settle_error": error})
    log(f"int2: x2 loses {lost:.3e} of itself each cycle (hold cycle), and steps by {1e3 * raw[offset - 1]:+.3f} mV at x1 = 0")
    log(f"int2.gain = {gain:.6f}")
    log(f"int2.settle_error = {error:.4e}, from the swing of a negative and a positive step")


def measure_otas(folder, corner, params):
    netlist = Path(corner["netlist"]).read_text(errors="replace")
    units = c1_units(netlist)
    lines = [f"xunit{index} units 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}" for index, (w, l) in enumerate(units)]
    # The extracted netlist holds no copy of the cell file, so its chopper widths come along.
    cell = (ROOT / "cells" / "nemsd_int1.spice").read_text()
    ota1 = subcircuit(cell, "nemsd_int1_ota")
    devices = device_noise_names(ota1, "xota1")
    text = fill((DECKS / "ota.sp").read_text(), {
        "HEADER": corner["header"], "NETLIST": corner["netlist"], "OTA1": cell_parameters(cell) + "\n" + ota1,
        "UNITS": "\n".join(lines), "DRIVE_START": DRIVE[0], "DRIVE_STOP": DRIVE[1], "DRIVE_STEP": DRIVE[2],
        "TRANSFER": "ota_transfer.txt", "NOISE1": "ota1_noise.txt", "NOISE2": "ota2_noise.txt",
        "NOISE_POINTS": NOISE_POINTS, "NOISE_LOW": NOISE_BAND[0], "NOISE_HIGH": 1.2 * NOISE_BAND[1],
        "NOISE1_HIGH": NOISE1_HIGH, "DEVICES": " ".join(devices.values())})
    log("ota: operating points in both chopper states, transfer sweep, input capacitance and .noise of OTA1 and OTA2")
    lines = run(folder, "ota", text)
    c1 = printed(lines, "c1_f")
    params["int1"]["c1_f"] = c1
    log(f"int1.c1_f = {c1:.5e} F per side, {len(units)} units of {units[0][0]:g} x {units[0][1]:g} um from the netlist, "
        "capacitance from the kit's MIM model at this corner")

    # summing-node capacitance from one OTA1 input
    gate, phase = printed(lines, "gate_f"), printed(lines, "gate_phase")
    if not GATE_PHASE_DEG[0] <= phase <= GATE_PHASE_DEG[1]:
        raise MeasureError(f"the OTA1 input current leads its drive by {phase:.1f} degrees, not a capacitance")
    params["int1"]["summing_cap_f"] = gate
    log(f"int1.summing_cap_f = {gate:.4e} F, one OTA1 input at 1 MHz driven differentially with the pair on and CH high "
        f"(current leads by {phase:.1f} degrees); the summing net's switch junctions and wiring are not in it")

    waves = read_table(folder / "ota_transfer.txt", ["v(i1p,i1n)", "v(o1p,o1n)", "v(i2p,i2n)", "v(o2p,o2n)"])
    for group, index in (("int1", 1), ("int2", 2)):
        vin, vout, gain = open_loop(waves[f"v(i{index}p,i{index}n)"], waves[f"v(o{index}p,o{index}n)"])
        params[group].update({"dc_gain": gain, "transfer": {"vin_v": vin.tolist(), "vout_v": vout.tolist()}})
        log(f"{group}.dc_gain = {gain:.1f} ({20 * math.log10(gain):.1f} dB)")
        log(f"{group}.transfer spans {vout.min():+.3f} to {vout.max():+.3f} V over {len(vin)} points")

    # offsets of OTA1 in both chopper states
    gain = params["int1"]["dc_gain"]
    high, low = printed(lines, "offset1_high"), printed(lines, "offset1_low")
    params["int1"]["offset_v"] = (high + low) / 2 * (1 + 1 / gain)
    params["int1"]["chopped_offset_v"] = (high - low) / 2 * (1 + 1 / gain)
    log(f"int1: output offset in unity feedback {1e3 * high:+.4f} mV with CH high, {1e3 * low:+.4f} mV with CH low")
    log(f"int1.offset_v = {params['int1']['offset_v']:.4e} V, the mean of both states")
    log(f"int1.chopped_offset_v = {params['int1']['chopped_offset_v']:.4e} V, half the difference, sign of CH high")

    # noise of OTA1 split at the choppers
    spectrum = read_table(folder / "ota1_noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum", *devices.values()])
    outside, chopped, shares, total = noise_split(spectrum, {name: column for name, column in devices.items()}, CHOPPED)
    for name, share in sorted(shares.items(), key=lambda item: -item[1]):
        log(f"int1: {name:10s} {share:.3e} V^2 in band unchopped{', chopped' if name in CHOPPED else ''}")
    log(f"int1: whole .noise estimate {total:.4e} V^2 in band with nothing chopped, CH high")
    params["int1"]["noise_v2"] = outside
    params["int1"]["chopped_noise_v2"] = chopped
    log(f"int1.noise_v2 = {outside:.4e} V^2, the devices outside the choppers and the bias, {NOISE_BAND[0]:g} Hz to "
        f"{NOISE_BAND[1]:g} Hz (.noise estimate with the amplifier held on, CH high)")
    log(f"int1.chopped_noise_v2 = {chopped:.4e} V^2, the devices between the choppers at their density at "
        f"{CHOP_HZ / 1e6:g} MHz over the same band (.noise estimate with the amplifier held on, CH high)")

    # noise of OTA2
    spectrum = read_table(folder / "ota2_noise.txt", ["frequency", "inoise_spectrum"])
    noise = band_power(spectrum["frequency"], spectrum["inoise_spectrum"])
    params["int2"]["noise_v2"] = noise
    log(f"int2.noise_v2 = {noise:.4e} V^2 input-referred, {NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]:g} Hz "
        "(.noise estimate with the amplifier held on)")


def x1_points(timing, vcm, levels):
    """x1 at its level from 20 ns after each CLK fall to 9 ns after CLK rise, and at VCM between."""
    points = {"X1P": [(0.0, vcm)], "X1N": [(0.0, vcm)]}
    for start, rise, level in zip(timing.starts, timing.rises, levels):
        for name, sign in (("X1P", 1), ("X1N", -1)):
            points[name] += [(start + 20e-9, vcm), (start + 20e-9 + EDGE, vcm + sign * level / 2),
                             (rise + 9e-9, vcm + sign * level / 2), (rise + 9e-9 + EDGE, vcm)]
    return points


def quant_deck(corner, inputs, output, x1=0.0, warmup=QUANT_WARMUP):
    """Staircase of u after the warm-up cycles, one comparison a cycle, with x1 held at one level."""
    levels = [inputs[0]] * warmup + list(inputs)
    timing = clock([QUANT_P2] * len(levels))
    changes = timing.starts[1:] + timing.lows[1:] / 2
    vcm = corner["vcm"]
    stop = timing.stop + 120e-9
    text = fill((DECKS / "quant.sp").read_text(), {
        "HEADER": corner["header"], "NETLIST": corner["netlist"], "ROOT": ROOT,
        "CLOCK": pwl(clock_points(timing, corner["vdd"])),
        "INP": pwl(staircase([vcm + u / 2 for u in levels], changes)),
        "INN": pwl(staircase([vcm - u / 2 for u in levels], changes)),
        **{name: pwl(points) for name, points in x1_points(timing, vcm, [x1] * len(levels)).items()},
        "MARKS": strobe_marks(timing), "RELTOL": f"{QUANT_RELTOL:g}", "STOP": f"{stop:.6e}", "MAXSTEP": QUANT_MAXSTEP,
        "OUTPUT": output})
    return text, len(levels)


def reset_starts(strobes, enables):
    """The first P2D rise after each strobe, which must come before the next strobe."""
    strobes, enables = np.asarray(strobes, dtype=float), np.asarray(enables, dtype=float)
    following = np.searchsorted(enables, strobes, side="right")
    if strobes.size == 0 or np.any(following >= enables.size):
        raise MeasureError("a strobe has no P2D rise after it")
    starts = enables[following]
    if np.any(starts[:-1] >= strobes[1:]):
        raise MeasureError("a strobe has no P2D rise before the next strobe")
    return starts


def quantizer_readings(waves, inputs, cycles, high, x1=0.0):
    """y, S, x2 and the eight decisions at each strobe of the staircase, warm-up cycles dropped."""
    strobes = edges(waves["time"], waves["v(strobe)"], high / 2, rising=True)
    if len(strobes) != cycles:
        raise MeasureError(f"{len(strobes)} strobes in {cycles} cycles")
    strobes = strobes[cycles - len(inputs):]
    before = strobes - 0.2e-9
    s = sample(waves["time"], waves["v(sp)"] - waves["v(sn)"], before)
    x2 = sample(waves["time"], waves["v(x2p)"] - waves["v(x2n)"], before)
    reads = reset_starts(strobes, edges(waves["time"], waves["v(p2d)"], high / 2, rising=True)) - QUANT_READ
    readings = [resolved(sample(waves["time"], waves[f"v(d{k})"], reads), high) for k in range(8)]
    decided = np.array([said for said, _ in readings])
    unsettled = np.array([left for _, left in readings])
    return np.asarray(inputs) + x1 + x2, s, x2, decided, unsettled


def drift(x2):
    """Mean change of x2 per cycle over the given strobes."""
    x2 = np.asarray(x2, dtype=float)
    if x2.size < 2 or not np.all(np.isfinite(x2)):
        raise MeasureError("the drift of x2 needs two or more finite strobes")
    return float((x2[-1] - x2[0]) / (x2.size - 1))


def quant_pass(folder, corner, name, inputs, x1=0.0, warmup=QUANT_WARMUP):
    text, cycles = quant_deck(corner, inputs, f"{name}.txt", x1, warmup)
    log(f"quantizer: {name}, {len(inputs)} comparisons from u = {inputs[0]:+.4f} to {inputs[-1]:+.4f} V, x1 {1e3 * x1:+.2f} mV")
    lines = run(folder, name, text)
    waves = read_waveforms(folder / f"{name}.txt", ["v(sp)", "v(sn)", "v(x2p)", "v(x2n)", "v(strobe)", "v(p2d)", *(f"v(d{k})" for k in range(8))])
    readings = quantizer_readings(waves, inputs, cycles, corner["vdd"], x1)
    for k, row in enumerate(readings[4]):
        for index in np.nonzero(row)[0]:
            log(f"quantizer: comparator {k} not resolved {1e9 * QUANT_READ:g} ns before P2D rise at u = {inputs[index]:+.4f} V")
    return lines, readings


def fine_inputs(brackets, points=QUANT_FINE):
    """Evenly spaced inputs inside each bracket, merged in ascending order."""
    inside = {round(low + (high - low) * step / (points + 1), 6) for low, high in brackets for step in range(1, points + 1)}
    return np.array(sorted(inside))


def measure_quantizer(folder, corner, params):
    # Cancel the drift of x2 with x1, from a few cycles at zero input
    _, (_, _, x2, _, _) = quant_pass(folder, corner, "quant_drift", np.zeros(QUANT_DRIFT), warmup=2)
    x1 = -drift(x2)
    log(f"quantizer: x2 drifts by {1e3 * -x1:+.3f} mV a cycle with x1 at VCM")

    coarse = np.arange(QUANT_RAMP[0], QUANT_RAMP[1] + QUANT_RAMP[2] / 2, QUANT_RAMP[2])
    lines, (y, s, x2, decided, unsettled) = quant_pass(folder, corner, "quant_coarse", coarse, x1)
    log(f"quantizer: x2 runs from {1e3 * x2[0]:+.2f} to {1e3 * x2[-1]:+.2f} mV")
    gain, intercept = summer_gain(y, s)
    log(f"summer.gain = {gain:.5f}, S offset {1e3 * intercept:+.2f} mV")

    # bracket each threshold, or take it where its comparator did not resolve
    found, brackets = {}, {}
    for k in range(8):
        if np.any(unsettled[k]):
            threshold, index = comparator_threshold(y, decided[k], unsettled[k])
            found[k] = (threshold, s[index], "not resolved")
        else:
            brackets[k] = flip_point(coarse, decided[k])[1:]

    # second pass inside each bracket, read together with the first
    if brackets:
        fine = fine_inputs(brackets.values())
        _, (y_fine, s_fine, _, decided_fine, unsettled_fine) = quant_pass(folder, corner, "quant_fine", fine, x1)
    for k, (low, high) in brackets.items():
        inside = (fine > low) & (fine < high)
        at = np.concatenate([y[coarse == low], y_fine[inside], y[coarse == high]])
        levels = np.concatenate([s[coarse == low], s_fine[inside], s[coarse == high]])
        said = np.concatenate([[False], decided_fine[k, inside], [True]])
        left = np.concatenate([[False], unsettled_fine[k, inside], [False]])
        threshold, index = comparator_threshold(at, said, left)
        if np.any(left):
            found[k] = (threshold, levels[index], "not resolved")
        else:
            found[k] = (threshold, (levels[index] + levels[index + 1]) / 2, "flip")

    thresholds = []
    for k in range(8):
        threshold, flip_s, how = found[k]
        tap = printed(lines, f"tap{k}")
        thresholds.append(threshold)
        log(f"quantizer: comparator {k} tap {1e3 * tap:+8.2f} mV, {how} at S {1e3 * flip_s:+8.2f} mV "
            f"({flip_s / tap:.3f} times its tap), y {threshold:+.4f} V against {IDEAL_THRESHOLDS[k]:+.3f} V")
    if np.any(np.diff(thresholds) <= 0):
        raise MeasureError(f"thresholds {thresholds} are not ascending")
    params["summer"] = {"gain": gain}
    params["quantizer"] = {"thresholds_v": thresholds}
    log("quantizer.thresholds_v = " + " ".join(f"{value:+.4f}" for value in thresholds))


def measure(folder, corner, supply=True):
    """Simulate the blocks at this corner and sample, and write folder/params.json.

    With supply false the two supply runs are skipped and supply.coefficient is written as 0.0.
    """
    folder = Path(folder)
    began, children = time.time(), child_seconds()
    params = {"corner": corner["name"], "sample": corner["sample"], "temperature_c": corner["temp"], "clock_hz": 1 / PERIOD,
              "reference_v": corner["vrefp"] - corner["vrefn"], "int1": {}, "int2": {}}
    # Take the first integrator first, whose common-mode check is the one most likely to stop a run
    measure_int1(folder, corner, params, supply)
    measure_otas(folder, corner, params)
    measure_quantizer(folder, corner, params)
    measure_int2(folder, corner, params)
    check_params(params)
    (folder / "params.json").write_text(json.dumps(params, indent=2) + "\n")
    cpu = child_seconds() - children
    log(f"wrote {folder / 'params.json'}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - began:.1f}")
    return params


def block_corner(values, seed):
    """The corner as the decks need it, from signoff's settings as text; an empty seed is the nominal run."""
    return {"name": values["name"], "header": values["header"], "netlist": values["netlist"], "vdd": float(values["vdd"]),
            "temp": float(values["temp"]), "vrefp": float(values["vrefp"]), "vrefn": float(values["vrefn"]),
            "vcm": float(values["vcm"]), "sample": int(seed) if seed else 0}


def environment_corner():
    """The corner of this command-bench run."""
    names = ("name", "header", "netlist", "vdd", "temp", "vrefp", "vrefn", "vcm")
    keys = ("CORNER", "HEADER", "NETLIST", "VDD", "TEMP", "VREFP", "VREFN", "VCM")
    return block_corner({name: setting(key) for name, key in zip(names, keys)}, setting("SEED"))


def main():
    corner = environment_corner()
    try:
        params = measure(setting("DIR"), corner)
    except MeasureError as error:
        sys.exit(f"model_params: {error}")

    # figures for the table
    print(f"settle_error_pct = {100 * params['int1']['settle_error']:.5f}")
    print(f"supply_coefficient = {largest(params['supply']['coefficient']):.4e}")


if __name__ == "__main__":
    main()
