"""Figures of the modulator bench from its waveforms."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The waveform can't give the figure: missing, garbled or out of range."""


# Waveform file

def read_waveforms(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines)} lines")
    header = lines[0].split()
    wanted = ["time", *names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} has an unreadable line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of unequal width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = rows[:, header.index("time")]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: rows[:, header.index(name)] for name in wanted}


def sample(time, values, instants):
    """Values at the given instants, interpolated; every instant must lie inside the waveform."""
    instants = np.asarray(instants, dtype=float)
    if len(time) < 2 or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, values)


# Output code

def decode(bits, high):
    """Output codes from sampled bit voltages, most significant first. A level near mid-rail is garbled."""
    bits = [np.asarray(bit, dtype=float) for bit in bits]
    code = np.zeros(len(bits[0]), dtype=int)
    for bit in bits:
        if np.any((bit > 0.2 * high) & (bit < 0.8 * high)):
            raise MeasureError(f"a code bit sits between 20% and 80% of {high:g} V when sampled")
        code = 2 * code + (bit >= 0.5 * high)
    return code


def sinc2_weights(count):
    """Triangular weights of a second-order sinc filter over count samples, summing to one."""
    if count < 2 or count % 2:
        raise MeasureError(f"a sinc2 average needs an even count of 2 or more, not {count}")
    index = np.arange(count)
    weights = np.minimum(index + 1, count - index).astype(float)
    return weights / weights.sum()


def average_code(codes, discard=32, count=128, levels=8):
    """The sinc2-weighted mean of (code - levels/2)/(levels/2) over count cycles after discard, in full scale."""
    codes = np.asarray(codes)
    if len(codes) < discard + count:
        raise MeasureError(f"{len(codes)} codes, and {discard} + {count} are needed")
    window = codes[discard:discard + count]
    if np.any(window < 0) or np.any(window > levels):
        raise MeasureError(f"a code lies outside 0 to {levels}")

    # Refuse a code that never moves from reset, start-up included. An input near 0 FS may settle
    # at one code for the whole window, which is what an ideal loop does there.
    if np.all(codes == codes[0]):
        raise MeasureError(f"the code stays at {codes[0]} for all {len(codes)} cycles, so the loop is not converting")
    half = levels / 2
    return float(np.dot(sinc2_weights(count), (window - half) / half))


def dc_error_pct(codes, vin_fs, discard=32, count=128):
    """Distance of the averaged code from the input, in percent of full scale."""
    return 100 * abs(average_code(codes, discard, count) - vin_fs)


# Power

def average_power(time, powers, start, period, cycles):
    """Mean of the summed power waveforms over whole clock cycles from start, by trapezoids."""
    if cycles < 1 or period <= 0:
        raise MeasureError("power needs one whole cycle or more")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    total = np.sum([np.asarray(power, dtype=float) for power in powers], axis=0)
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [min(stop, time[-1])]])
    values = np.interp(grid, time, total)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (grid[-1] - grid[0]))


# Start-up

def startup_cycles(common_modes, settled=16, tolerance=0.010):
    """Cycles until every integrator's output common mode holds within tolerance of its settled level, or nan.

    common_modes holds one sequence per integrator, sampled once a cycle at the end of its amplifier's active phase.
    The settled level is the median of the last settled samples, which must themselves lie within the tolerance.
    """
    samples = np.asarray(common_modes, dtype=float)
    if samples.ndim != 2 or samples.shape[1] < 2 * settled:
        raise MeasureError(f"start-up needs {2 * settled} or more samples per cycle of each integrator")
    levels = np.median(samples[:, -settled:], axis=1, keepdims=True)
    outside = np.any(np.abs(samples - levels) > tolerance, axis=0)
    if np.any(outside[-settled:]):
        return math.nan
    late = np.nonzero(outside)[0]
    return int(late[-1] + 1) if len(late) else 0


# Clock edges

def edges(time, values, threshold, rising=True):
    """Instants where the waveform crosses the threshold in the given direction, interpolated."""
    above = np.asarray(values) > threshold
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if len(index) == 0:
        raise MeasureError(f"the waveform never crosses {threshold:g} V {'upward' if rising else 'downward'}")
    low, high = values[index], values[index + 1]
    return time[index] + (threshold - low) / (high - low) * (time[index + 1] - time[index])


# DAC and logic

def selected_units(sel_levels, codes, high, units=8):
    """SEL lines above high/2 at each DAC enable, one row per unit, after checking levels and codes."""
    levels = np.asarray(sel_levels, dtype=float)
    codes = np.asarray(codes)
    if levels.ndim != 2 or levels.shape[0] != units:
        raise MeasureError(f"SEL levels need {units} rows, one per unit, not the shape {levels.shape}")
    if levels.shape[1] == 0 or codes.shape != (levels.shape[1],):
        raise MeasureError(f"{levels.shape[1]} cycles of SEL levels and {codes.size} codes")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a SEL level is not finite")
    if np.any((codes < 0) | (codes > units)):
        raise MeasureError(f"a code lies outside 0 to {units}")
    if np.any((levels > 0.2 * high) & (levels < 0.8 * high)):
        raise MeasureError(f"a SEL line sits between 20% and 80% of {high:g} V at the DAC enable")
    return levels > high / 2


def dac_code_mismatches(sel_levels, codes, high):
    """Cycles whose count of SEL lines above high/2 at the DAC enable differs from that cycle's CODE."""
    selected = selected_units(sel_levels, codes, high)
    return int(np.count_nonzero(np.count_nonzero(selected, axis=0) != np.asarray(codes)))


def chopper_misses(ch_levels, chb_levels, high):
    """Cycles whose chopper state is undecided, whose CH and CHB agree, or that repeat the state before."""
    ch, chb = np.asarray(ch_levels, dtype=float), np.asarray(chb_levels, dtype=float)
    if ch.ndim != 1 or ch.shape != chb.shape or ch.size < 2 or not np.all(np.isfinite(ch)) or not np.all(np.isfinite(chb)):
        raise MeasureError("the chopper check needs CH and CHB levels of two or more cycles")
    undecided = (np.abs(ch - high / 2) < 0.3 * high) | (np.abs(chb - high / 2) < 0.3 * high)
    state = ch > high / 2
    agree = state == (chb > high / 2)
    repeat = np.concatenate([[False], state[1:] == state[:-1]])
    return int(np.count_nonzero(undecided | agree | repeat))


def dwa_sequence_errors(sel_levels, codes, high, units=8):
    """Cycles whose selected units are not the DWA window that the earlier codes give.

    The pointer starts at unit 0 in the first cycle and advances by each cycle's code, wrapping at
    units, and a cycle selects code units from the pointer up. sel_levels has one row per unit.
    """
    selected = selected_units(sel_levels, codes, high, units)
    pointer, errors = 0, 0
    for cycle, code in enumerate(np.asarray(codes)):
        expected = np.zeros(units, dtype=bool)
        expected[(pointer + np.arange(code)) % units] = True
        errors += int(np.any(selected[:, cycle] != expected))
        pointer = (pointer + int(code)) % units
    return errors


REISSUE_HEADER = "time_ns bit level"
REISSUE_BITS = {*(f"SEL{bit}" for bit in range(8)), *(f"CODE{bit}" for bit in range(4))}


def reissued_bits(path):
    """Number of output bits that the d_cosim wrapper of the DWA logic re-issued, from its list."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no re-issue list {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != REISSUE_HEADER.split():
        raise MeasureError(f"{path} does not begin with the line '{REISSUE_HEADER}'")
    previous = -math.inf
    for line in lines[1:]:
        words = line.split()
        try:
            when, level = float(words[0]), int(words[2])
        except (IndexError, ValueError):
            raise MeasureError(f"{path} has an unreadable line '{line}'") from None
        if len(words) != 3 or words[1].upper() not in REISSUE_BITS or level not in (0, 1) or not when >= previous:
            raise MeasureError(f"{path} has an unreadable line '{line}'")
        previous = when
    return len(lines) - 1


# Quantizer

def quantizer_thresholds(taps):
    """Differential threshold of each comparator per cycle: comparator k sees Tk - T(7-k)."""
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 2 or taps.shape[0] != 8 or taps.shape[1] == 0:
        raise MeasureError(f"taps need 8 rows, T0 to T7, and one column a cycle, not the shape {taps.shape}")
    if not np.all(np.isfinite(taps)):
        raise MeasureError("a tap voltage is not finite")
    return taps - taps[::-1]


def quantizer_codes(s_diff, thresholds):
    """Per cycle, the number of comparators whose threshold lies below the differential S."""
    s_diff = np.asarray(s_diff, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if s_diff.ndim != 1 or len(s_diff) == 0:
        raise MeasureError("S needs one value a cycle")
    if thresholds.shape != (8, len(s_diff)):
        raise MeasureError(f"{len(s_diff)} cycles of S and thresholds of the shape {thresholds.shape}")
    if not (np.all(np.isfinite(s_diff)) and np.all(np.isfinite(thresholds))):
        raise MeasureError("S or a threshold is not finite")
    return np.count_nonzero(thresholds < s_diff, axis=0)


def quantizer_misses(expected, codes):
    """Cycles whose code differs from the expected one by more than one step."""
    expected, codes = np.asarray(expected), np.asarray(codes)
    if expected.ndim != 1 or len(expected) == 0 or codes.shape != expected.shape:
        raise MeasureError(f"{expected.size} expected codes and {codes.size} codes")
    return int(np.count_nonzero(np.abs(codes.astype(int) - expected.astype(int)) > 1))


def common_mode_offset_mv(sp, sn, vcm, first=2):
    """The largest distance of (SP + SN)/2 from VCM over the strobes from index first on, in mV."""
    sp, sn = np.asarray(sp, dtype=float), np.asarray(sn, dtype=float)
    if sp.ndim != 1 or sp.shape != sn.shape or len(sp) <= first:
        raise MeasureError(f"{sp.size} and {sn.size} strobes of S, and more than {first} are needed")
    if not (np.all(np.isfinite(sp)) and np.all(np.isfinite(sn))):
        raise MeasureError("a strobe of S is not finite")
    return float(1e3 * np.max(np.abs((sp[first:] + sn[first:]) / 2 - vcm)))


# Reset recovery

def recovery_cycles(x1, step):
    """Cycles from RST_N release until |x1| stays within step to the end, or nan if it never does."""
    x1 = np.asarray(x1, dtype=float)
    if x1.ndim != 1 or len(x1) == 0 or not step > 0:
        raise MeasureError(f"recovery needs x1 once a cycle and a positive step, not {x1.size} samples and {step}")
    if not np.all(np.isfinite(x1)):
        raise MeasureError("an x1 sample is not finite")
    outside = np.nonzero(np.abs(x1) > step)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(x1) - 1:
        return math.nan
    return int(outside[-1] + 1)
