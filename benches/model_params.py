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

# First-integrator sequences
# Units 0 to 3 high is the half code of every unit cycle. The unit flips alternate in sign so that
# x1 stays within 0 to 0.25 V.
HALF_CODE = (1, 1, 1, 1, 0, 0, 0, 0)
WARMUP = 2
FLIP_ORDER = (0, 4, 1, 5, 2, 6, 3, 7)
STRETCH = 2
SUPPLY_STEP = 0.02
SUPPLY_WARMUP = 3
SUPPLY_INPUTS_V = (0.355, -0.355)
INT1_RELTOL = 1e-3
SUPPLY_RELTOL = 1e-4
SLEW_WINDOW = 2e-9

# Input charge deck
# Inputs alternate in sign so that the integrator outputs stay within 1.5 V differential, because
# the tolerances scale with the largest node voltage. Every input holds for two cycles, of which the
# first keeps a trace of a few microvolts of the input before it.
CHARGE_INPUTS_V = (0.0, 0.71, -0.71, 0.5325, -0.5325, 0.355, -0.355, 0.1775, -0.1775)
CHARGE_WARMUP = 1
CHARGE_REPEAT = 2
CHARGE_RELTOL = 1e-4
CHARGE_AGREE = 20e-6
CHARGE_CI = 1e-12
NETWORK = ("Xdp1", "Xdte", "Xdtei", "Xdd1", "Xdd2", *(f"Xu{unit}" for unit in range(UNITS)),
           "XMtrp", "XMtrn", "XMtsp", "XMtsn", *(f"XCip{unit}" for unit in range(UNITS)), *(f"XCin{unit}" for unit in range(UNITS)))
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1")

# Second-integrator sequence, x1 per cycle after the warm-up
# The zero after the first step holds x2 near 0.25 V, which gives the part of x2 lost each cycle.
# The steps with P1 doubled follow the same two steps as the fast ones that they are compared with.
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
# Only the S reset and the comparator reset work in P2 there, so P2 is halved to save time. The
# warm-up lets the common-mode loops of OTA2 settle, which move the outer thresholds by up to 50 mV.
QUANT_WARMUP = 8
QUANT_RAMP = (-1.05, 1.05, 0.05)
QUANT_P2 = 0.5
QUANT_RELTOL = 1e-3
QUANT_FINE = 1
QUANT_READ = 30e-9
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


def integrator_charges(time, outputs, instants, capacitance):
    """Charge into a held node over each interval between successive instants, from its integrator output."""
    time, outputs, instants = (np.asarray(values, dtype=float) for values in (time, outputs, instants))
    if time.ndim != 1 or time.shape != outputs.shape or time.size < 2 or not np.all(np.isfinite(outputs)):
        raise MeasureError("a charge needs a finite integrator output at every time point")
    if instants.size < 2 or np.any(np.diff(instants) <= 0) or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("the charge instants must ascend and lie inside the waveform")
    if not capacitance > 0:
        raise MeasureError("the integrator needs a positive capacitance")
    return -capacitance * np.diff(np.interp(instants, time, outputs))


def charge_steps(charges, levels, ci1, warmup=CHARGE_WARMUP, repeat=CHARGE_REPEAT, agree=CHARGE_AGREE):
    """Inputs ascending with their x1 steps, from the differential charge into the summing nodes.

    charges[n] is the charge of the P2 of cycle n + 1, which carries the input levels[n + 1].
    After the warm-up each input holds for repeat cycles, which must agree within agree volts. The
    first of them, which keeps a trace of the input before it, is dropped and the others are averaged.
    """
    charges, levels = np.asarray(charges, dtype=float), np.asarray(levels, dtype=float)
    if charges.ndim != 1 or levels.shape != (charges.size + 1,) or not (np.all(np.isfinite(charges)) and np.all(np.isfinite(levels))):
        raise MeasureError("the charges need one finite value per cycle after the first")
    if not ci1 > 0 or warmup < 1 or repeat < 2 or (levels.size - warmup) % repeat:
        raise MeasureError(f"{levels.size} cycles do not split into {warmup} warm-up cycles and groups of {repeat}")
    steps = np.concatenate([[np.nan], -charges / ci1])
    inputs, found = [], []
    for first in range(warmup, levels.size, repeat):
        group = levels[first:first + repeat]
        if np.any(group != group[0]):
            raise MeasureError(f"the input changes within the cycles from {first}")
        if np.ptp(steps[first:first + repeat]) > agree:
            raise MeasureError(f"the steps at u = {group[0]:+.4f} V spread by {1e6 * np.ptp(steps[first:first + repeat]):.1f} uV")
        inputs.append(group[0])
        found.append(float(np.mean(steps[first + 1:first + repeat])))
    return input_gain(inputs, found)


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


def supply_coefficient(high_steps, low_steps, delta, gain):
    """Input-referred step change per volt of supply, from runs delta apart."""
    high_steps, low_steps = np.asarray(high_steps, dtype=float), np.asarray(low_steps, dtype=float)
    if high_steps.shape != low_steps.shape or high_steps.size == 0 or not delta > 0 or not gain > 0:
        raise MeasureError("the supply coefficient needs equal step lists, a supply step and a gain")
    if not (np.all(np.isfinite(high_steps)) and np.all(np.isfinite(low_steps))):
        raise MeasureError("a step of the supply runs is not finite")
    return float(np.mean(high_steps - low_steps) / delta / gain)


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


def instances(text, names):
    """The lines that place the named instances, in the order given; each must appear once."""
    lines = []
    for name in names:
        found = [line for line in text.splitlines() if line.split()[:1] == [name]]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} instances named {name}")
        lines.append(found[0])
    return lines


def defines(text, name):
    return re.search(rf"^\.subckt {name}\b", text, re.MULTILINE | re.IGNORECASE) is not None


def charge_network(cell_text, netlist_text, kit_text):
    """Switches, C1 and Ci1 of nemsd_int1_core as one subcircuit, with the cells that it places.

    A cell that the netlist already defines is not repeated, because ngspice keeps only one.
    """
    core = subcircuit(cell_text, "nemsd_int1_core")
    parts = [subcircuit(kit_text, name) for name in KIT_CELLS if not defines(netlist_text, name)]
    parts += [subcircuit(cell_text, name) for name in ("nemsd_int1_tg", "nemsd_int1_unit") if not defines(netlist_text, name)]
    ports = "VDDA VSS VINP VINN VREFP VREFN SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 P1 P1A P2A P2D SUMP SUMN OUTP OUTN"
    parts.append("\n".join([f".subckt nemsd_int1_charge {ports}", *instances(core, NETWORK), ".ends nemsd_int1_charge"]))
    return "\n\n".join(parts)


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise MeasureError(f"no standard-cell netlist {path}")
    return path.read_text(errors="replace")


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
            elif key == "u_v":
                numbers(path, value, least=5)
                if any(b <= a for a, b in zip(value, value[1:])):
                    raise MeasureError(f"{path} is not ascending")
            elif key == "coefficient":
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


def int1_sequence():
    """Cycles of the unit and settling deck as (role, input, SEL of units 0 to 7, P2 scale).

    The hold cycle keeps half code while x1 sits at about 0.25 V, which gives the part of x1 that
    is lost each cycle, so that every step can be referred to x1 at zero before it. The reference
    step with P2 doubled follows the same two steps as the fast step that it is compared with,
    because a step keeps a trace of about 0.1 mV of the full-scale steps before it.
    """
    cycles = [("warmup", 0.0, HALF_CODE, 1)] * WARMUP + [("zero", 0.0, HALF_CODE, 1)]
    for unit in FLIP_ORDER:
        sel = list(HALF_CODE)
        sel[unit] = 1 - sel[unit]
        cycles.append((f"flip{unit}", 0.0, tuple(sel), 1))
        if unit == FLIP_ORDER[0]:
            cycles.append(("hold", 0.0, HALF_CODE, 1))
    cycles.append(("base", 0.0, HALF_CODE, 1))
    cycles += [("lead", 0.0, code(2), 1), ("fill-", 0.0, code(8), 1), ("fill+", 0.0, code(0), 1),
               ("fast-", 0.0, code(8), 1), ("fast+", 0.0, code(0), 1), ("slow-", 0.0, code(8), STRETCH),
               ("slow+", 0.0, code(0), STRETCH)]
    return cycles


def supply_sequence():
    """Cycles of the supply runs: warm-up, then two inputs of opposite sign at half code."""
    return [("warmup", 0.0, HALF_CODE, 1)] * SUPPLY_WARMUP + [("input", u, HALF_CODE, 1) for u in SUPPLY_INPUTS_V]


def int1_deck(corner, cycles, vdda, output, reltol, maxstep):
    timing = clock([scale for *_, scale in cycles])
    vdd, vcm = corner["vdd"], corner["vcm"]

    # Change the input in the middle of each P2 and SEL late in each P1, for the next cycle
    input_changes = timing.starts[:-1] + timing.lows[:-1] / 2
    sel_changes = timing.rises[:-1] + 0.8 * timing.highs[:-1]
    inputs = [u for _, u, _, _ in cycles]
    sources = []
    for unit in range(UNITS):
        levels = [vdd * sel[unit] for _, _, sel, _ in cycles]
        sources.append(f"vsel{unit} selsource{unit} 0 pwl({pwl(staircase(levels, sel_changes))})\nrsel{unit} selsource{unit} sel{unit} 100")
    stop = timing.starts[-1] + timing.lows[-1] + 25e-9
    template = (DECKS / "int1_steps.sp").read_text()
    return fill(template, {
        "HEADER": corner["header"], "NETLIST": corner["netlist"], "ROOT": ROOT, "VDDA": f"{vdda:.6g}",
        "CLOCK": pwl(clock_points(timing, vdd)),
        "INP": pwl(staircase([vcm + u / 2 for u in inputs], input_changes)),
        "INN": pwl(staircase([vcm - u / 2 for u in inputs], input_changes)),
        "SEL": "\n".join(sources), "RELTOL": f"{reltol:g}", "STOP": f"{stop:.6e}",
        "MAXSTEP": maxstep, "OUTPUT": output}), timing


def charge_sequence():
    """Input of each cycle of the charge deck: warm-up at zero, then each input repeated."""
    return [0.0] * CHARGE_WARMUP + [u for u in CHARGE_INPUTS_V for _ in range(CHARGE_REPEAT)]


def charge_deck(corner, levels, output, reltol, maxstep="2n"):
    timing = clock([1] * len(levels))
    vdd, vcm = corner["vdd"], corner["vcm"]

    # Change the input in the middle of each P2, for the next cycle
    input_changes = timing.starts[:-1] + timing.lows[:-1] / 2
    network = charge_network((ROOT / "cells" / "nemsd_int1.spice").read_text(), Path(corner["netlist"]).read_text(errors="replace"),
                             kit_library())
    sources = [f"vsel{unit} sel{unit} 0 {vdd * HALF_CODE[unit]:g}" for unit in range(UNITS)]
    readings = timing.rises + timing.highs / 2
    stop = readings[-1] + 5e-9
    text = fill((DECKS / "int1_charge.sp").read_text(), {
        "HEADER": corner["header"], "NETLIST": corner["netlist"], "NETWORK": network,
        "CLOCK": pwl(clock_points(timing, vdd)),
        "INP": pwl(staircase([vcm + u / 2 for u in levels], input_changes)),
        "INN": pwl(staircase([vcm - u / 2 for u in levels], input_changes)),
        "SEL": "\n".join(sources), "CINT": f"{CHARGE_CI:g}", "RELTOL": f"{reltol:g}", "STOP": f"{stop:.6e}",
        "MAXSTEP": maxstep, "OUTPUT": output})
    return text, readings


def measure_input_charge(folder, corner, reltol=CHARGE_RELTOL, name="int1_charge"):
    """The input curve of int1 at half code, from the input network with its summing nodes held."""
    levels = charge_sequence()
    text, readings = charge_deck(corner, levels, f"{name}.txt", reltol)
    log(f"int1: input charge, {len(CHARGE_INPUTS_V)} inputs of {CHARGE_REPEAT} cycles each, reltol {reltol:g}")
    lines = run(folder, name, text)
    ci1 = printed(lines, "ci1_f")
    waves = read_waveforms(folder / f"{name}.txt", ["v(intp)", "v(intn)"])
    charges = integrator_charges(waves["time"], waves["v(intp)"] - waves["v(intn)"], readings, CHARGE_CI)
    u_values, u_steps = charge_steps(charges, levels, ci1)
    slope = gain_slope(u_values, u_steps)
    log(f"int1: Ci1 {ci1:.5e} F per side from the kit's MIM model at this corner")
    log("int1.input_gain " + " ".join(f"{u:+.4f}:{step:+.7f}" for u, step in zip(u_values, u_steps)) + f" V, slope {slope:.6f}")
    log(f"int1: input curve within {1e6 * fit_residual(u_values, u_steps):.2f} uV of a straight line "
        f"and {1e6 * fit_residual(u_values, u_steps, 3):.2f} uV of a cubic")
    return u_values, u_steps


def int1_steps(folder, corner, name, cycles, vdda, reltol, maxstep):
    """x1 at each P2A fall and the step of each cycle after the first, with the waveforms."""
    text, timing = int1_deck(corner, cycles, vdda, f"{name}.txt", reltol, maxstep)
    run(folder, name, text)
    waves = read_waveforms(folder / f"{name}.txt", ["v(x1p)", "v(x1n)", "v(p2a)", "v(p2d)"])
    x1 = waves["v(x1p)"] - waves["v(x1n)"]
    falls, samples = phase_samples(waves["time"], x1, waves["v(p2a)"], corner["vdd"] / 2, len(cycles))
    return waves, x1, falls, samples[:-1], np.diff(samples)


def measure_int1(folder, corner, params, supply=True):
    reference = corner["vrefp"] - corner["vrefn"]
    cycles = int1_sequence()
    log(f"int1: {len(cycles)} cycles of the extracted first integrator, reltol {INT1_RELTOL:g}")
    waves, x1, falls, before, raw = int1_steps(folder, corner, "int1_steps", cycles, corner["vdd"], INT1_RELTOL, "2n")
    roles = [role for role, *_ in cycles][1:]
    for role, (_, u, sel, _), level, step in zip(roles, cycles[1:], before, raw):
        log(f"int1: {role:7s} u {u:+.3f} V SEL {''.join(map(str, sel[::-1]))} from x1 {level * 1e3:+8.2f} mV, step {step * 1e3:+9.3f} mV")

    # refer every step to x1 at zero before it
    bases = [raw[roles.index("zero")], raw[roles.index("base")]]
    hold = roles.index("hold")
    lost = leak(bases, raw[hold], before[hold])
    steps = corrected(raw, before, lost)
    log(f"int1: x1 loses {lost:.3e} of itself each cycle at half code (hold cycle)")

    # unit gains against the half-code cycles at zero input
    flips = [steps[roles.index(f"flip{unit}")] for unit in range(UNITS)]
    changes = [-2 if HALF_CODE[unit] else 2 for unit in range(UNITS)]
    gains = unit_gains([steps[roles.index("zero")], steps[roles.index("base")]], flips, changes, reference)
    for unit, gain in enumerate(gains):
        log(f"int1.dac_unit_gain[{unit}] = {gain:.6f}")

    # input gain at half code, from the input network alone
    u_values, u_steps = measure_input_charge(folder, corner)
    slope = gain_slope(u_values, u_steps)

    # settling and slew of the full-scale steps
    # The swing from a negative to a positive step is compared, so that the part of a step that
    # does not depend on the DAC (offset and injection, which P2 doubled also changes) drops out.
    fast = raw[roles.index("fast+")] - raw[roles.index("fast-")]
    slow = raw[roles.index("slow+")] - raw[roles.index("slow-")]
    error = settling_error(fast, slow)
    enables = edges(waves["time"], waves["v(p2d)"], corner["vdd"] / 2, rising=True)
    rates = []
    for role in ("fast-", "fast+"):
        cycle = roles.index(role) + 1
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
        params["supply"] = {"u_v": [-0.71, -0.355, 0.0, 0.355, 0.71], "coefficient": [0.0] * 5}
        log("supply.coefficient = 0.0 at every input, not measured; the caller leaves the supply effect off")
        log(f"int1: input slope {slope:.6f} with the summing nodes held, not compared in the integrator without the supply runs")
        return

    # supply runs, quasi-static
    # A 1 kHz tone is 2560 times slower than the clock, so runs at fixed supplies give its coefficient.
    # These runs keep the header's reltol of 1e-4, because at 1e-3 a step moves by up to 0.7 mV
    # between runs that differ only by 40 mV of supply.
    cycles = supply_sequence()
    supply_steps, loop_steps = [], []
    for name, sign in (("high", 1), ("low", -1)):
        vdda = corner["vdd"] + sign * SUPPLY_STEP
        log(f"int1: supply run at VDDA {vdda:g} V, {len(cycles)} cycles, reltol {SUPPLY_RELTOL:g}")
        *_, before, steps = int1_steps(folder, corner, f"int1_supply_{name}", cycles, vdda, SUPPLY_RELTOL, "5n")
        supply_steps.append(steps[SUPPLY_WARMUP - 1:])
        loop_steps.append(corrected(steps, before, lost)[SUPPLY_WARMUP - 1:])
        log("int1: input steps " + " ".join(f"{1e3 * step:+.4f}" for step in supply_steps[-1]) + " mV")

    # compare the input slope with the integrator's own
    loop_slope = gain_slope(SUPPLY_INPUTS_V, np.mean(loop_steps, axis=0))
    log(f"int1: input slope {slope:.6f} with the summing nodes held, {loop_slope:.6f} in the integrator "
        f"at the mean of the supply runs ({100 * (slope / loop_slope - 1):+.3f} %)")
    coefficient = supply_coefficient(supply_steps[0], supply_steps[1], 2 * SUPPLY_STEP, slope)
    params["supply"] = {"u_v": [-0.71, -0.355, 0.0, 0.355, 0.71], "coefficient": [coefficient] * 5}
    log(f"supply.coefficient = {coefficient:.4e} V/V, input-referred and quasi-static, the mean of the two inputs held "
        "across +-0.71 V")


def measure_int2(folder, corner, params):
    x1_levels = [0.0] * INT2_WARMUP + list(INT2_STEPS_V)
    highs = [STRETCH if index - INT2_WARMUP in INT2_SLOW else 1 for index in range(len(x1_levels))]
    timing = clock([1] * len(x1_levels), highs)
    vcm = corner["vcm"]

    # x1 must not move while P1A joins Cs2 to OTA2's summing node, and must hold until P2A has fallen.
    points = x1_points(timing, vcm, x1_levels)
    stop = timing.stop + 15e-9
    text = fill((DECKS / "int2_steps.sp").read_text(), {
        "HEADER": corner["header"], "NETLIST": corner["netlist"], "ROOT": ROOT,
        "CLOCK": pwl(clock_points(timing, corner["vdd"])), "X1P": pwl(points["X1P"]), "X1N": pwl(points["X1N"]),
        "RELTOL": f"{INT1_RELTOL:g}", "STOP": f"{stop:.6e}", "MAXSTEP": "2n", "OUTPUT": "int2_steps.txt"})
    log(f"int2: {len(x1_levels)} cycles of the second integrator")
    run(folder, "int2_steps", text)
    waves = read_waveforms(folder / "int2_steps.txt", ["v(x2p)", "v(x2n)", "v(p1a)", "v(p2a)"])
    x2 = waves["v(x2p)"] - waves["v(x2n)"]

    # x2 at each P1A fall, which ends the P1 of each cycle
    found = edges(waves["time"], waves["v(p1a)"], corner["vdd"] / 2, rising=False)
    found = found[found > timing.rises[0]]
    if len(found) != len(x1_levels):
        raise MeasureError(f"{len(found)} P1A falls in {len(x1_levels)} cycles")
    samples = sample(waves["time"], x2, found)
    before, raw = samples[:-1], np.diff(samples)
    levels = np.array(x1_levels[1:])
    for level, held, step, high in zip(levels, before, raw, highs[1:]):
        log(f"int2: x1 {level:+.3f} V from x2 {1e3 * held:+8.2f} mV, P1 x{high}, x2 step {1e3 * step:+9.3f} mV")

    # refer the steps to x2 at zero, then compare the fast and doubled steps
    offset = INT2_WARMUP - 1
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
    ota1 = subcircuit((ROOT / "cells" / "nemsd_int1.spice").read_text(), "nemsd_int1_ota")
    devices = device_noise_names(ota1, "xota1")
    text = fill((DECKS / "ota.sp").read_text(), {
        "HEADER": corner["header"], "NETLIST": corner["netlist"], "OTA1": ota1,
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
        "MARKS": strobe_marks(timing), "RELTOL": f"{QUANT_RELTOL:g}", "STOP": f"{stop:.6e}", "MAXSTEP": "2n",
        "OUTPUT": output})
    return text, len(levels)


def quantizer_readings(waves, inputs, cycles, high, x1=0.0):
    """y, S, x2 and the eight decisions at each strobe of the staircase, warm-up cycles dropped."""
    strobes = edges(waves["time"], waves["v(strobe)"], high / 2, rising=True)
    if len(strobes) != cycles:
        raise MeasureError(f"{len(strobes)} strobes in {cycles} cycles")
    strobes = strobes[cycles - len(inputs):]
    before = strobes - 0.2e-9
    s = sample(waves["time"], waves["v(sp)"] - waves["v(sn)"], before)
    x2 = sample(waves["time"], waves["v(x2p)"] - waves["v(x2n)"], before)
    decided = np.array([decisions(sample(waves["time"], waves[f"v(d{k})"], strobes + QUANT_READ), high) for k in range(8)])
    return np.asarray(inputs) + x1 + x2, s, x2, decided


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
    waves = read_waveforms(folder / f"{name}.txt", ["v(sp)", "v(sn)", "v(x2p)", "v(x2n)", "v(strobe)", *(f"v(d{k})" for k in range(8))])
    return lines, quantizer_readings(waves, inputs, cycles, corner["vdd"], x1)


def fine_inputs(brackets, points=QUANT_FINE):
    """Evenly spaced inputs inside each bracket, merged in ascending order."""
    inside = {round(low + (high - low) * step / (points + 1), 6) for low, high in brackets for step in range(1, points + 1)}
    return np.array(sorted(inside))


def measure_quantizer(folder, corner, params):
    # Cancel the drift of x2 with x1, from a few cycles at zero input
    _, (_, _, x2, _) = quant_pass(folder, corner, "quant_drift", np.zeros(QUANT_DRIFT), warmup=2)
    x1 = -drift(x2)
    log(f"quantizer: x2 drifts by {1e3 * -x1:+.3f} mV a cycle with x1 at VCM")

    coarse = np.arange(QUANT_RAMP[0], QUANT_RAMP[1] + QUANT_RAMP[2] / 2, QUANT_RAMP[2])
    lines, (y, s, x2, decided) = quant_pass(folder, corner, "quant_coarse", coarse, x1)
    log(f"quantizer: x2 runs from {1e3 * x2[0]:+.2f} to {1e3 * x2[-1]:+.2f} mV")
    gain, intercept = summer_gain(y, s)
    log(f"summer.gain = {gain:.5f}, S offset {1e3 * intercept:+.2f} mV")
    brackets = [flip_point(coarse, decided[k])[1:] for k in range(8)]

    # second pass inside each bracket, read together with the first
    fine = fine_inputs(brackets)
    _, (y_fine, s_fine, _, decided_fine) = quant_pass(folder, corner, "quant_fine", fine, x1)
    thresholds = []
    for k, (low, high) in enumerate(brackets):
        inside = (fine > low) & (fine < high)
        at = np.concatenate([y[coarse == low], y_fine[inside], y[coarse == high]])
        levels = np.concatenate([s[coarse == low], s_fine[inside], s[coarse == high]])
        said = np.concatenate([[False], decided_fine[k, inside], [True]])
        threshold, _, above = flip_point(at, said)
        index = int(np.searchsorted(at, above))
        flip_s = (levels[index - 1] + levels[index]) / 2
        tap = printed(lines, f"tap{k}")
        thresholds.append(threshold)
        log(f"quantizer: comparator {k} tap {1e3 * tap:+8.2f} mV, flips at S {1e3 * flip_s:+8.2f} mV "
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
    measure_otas(folder, corner, params)
    measure_quantizer(folder, corner, params)
    measure_int2(folder, corner, params)
    measure_int1(folder, corner, params, supply)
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
    print(f"supply_coefficient = {max(params['supply']['coefficient'], key=abs):.4e}")


if __name__ == "__main__":
    main()
