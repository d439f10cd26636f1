"""Tests of the model-parameter bench's measurements."""

import copy
import math

import numpy as np
import pytest

import model_params as mp
from measure import MeasureError


def ideal_params():
    return {
        "corner": "tt_1v8_27", "sample": 0, "temperature_c": 27.0, "clock_hz": 2.56e6, "reference_v": 1.0,
        "int1": {"dac_unit_gain": [0.125] * 8,
                 "input_gain": {"u_v": [-0.71, -0.355, 0.0, 0.355, 0.71], "step_v": [-0.71, -0.355, 0.0, 0.355, 0.71]},
                 "dc_gain": 1e9, "transfer": {"vin_v": [-1.0, -0.5, 0.0, 0.5, 1.0], "vout_v": [-1.0, -0.5, 0.0, 0.5, 1.0]},
                 "slew_v_per_s": 1e12, "settle_error": 0.0, "offset_v": 0.0, "chopped_offset_v": 0.0, "summing_cap_f": 0.0,
                 "noise_v2": 0.0, "chopped_noise_v2": 0.0, "c1_f": 1e-12},
        "int2": {"gain": 1.0, "dc_gain": 1e9, "transfer": {"vin_v": [-1.0, -0.5, 0.0, 0.5, 1.0], "vout_v": [-1.0, -0.5, 0.0, 0.5, 1.0]},
                 "settle_error": 0.0, "noise_v2": 0.0},
        "summer": {"gain": 1.0},
        "quantizer": {"thresholds_v": [0.25 * k - 0.875 for k in range(8)]},
        "supply": {"u_v": [-0.75, -0.5, 0.0, 0.5, 0.75], "coefficient": [0.0] * 5}}


# Deck text

def test_fill_replaces_every_placeholder():
    assert mp.fill("a @X@ b @Y_2@", {"X": 1, "Y_2": "two"}) == "a 1 b two"


def test_fill_refuses_unknown_or_unfilled_names():
    with pytest.raises(MeasureError):
        mp.fill("a @X@", {"X": 1, "Z": 2})
    with pytest.raises(MeasureError):
        mp.fill("a @X@ @Y@", {"X": 1})


def test_staircase_holds_each_level_until_its_change():
    points = mp.staircase([0.0, 1.0, 2.0], [10e-9, 20e-9])
    times, levels = zip(*points)
    assert np.interp(5e-9, times, levels) == 0.0
    assert np.interp(15e-9, times, levels) == 1.0
    assert np.interp(25e-9, times, levels) == 2.0
    with pytest.raises(MeasureError):
        mp.staircase([0.0, 1.0], [10e-9, 20e-9])
    with pytest.raises(MeasureError):
        mp.staircase([0.0, 1.0, 2.0], [20e-9, 10e-9])


def test_clock_stretches_only_the_named_halves():
    timing = mp.clock([1, 2, 1], [1, 1, 3])
    half = mp.PERIOD / 2
    assert timing.starts == pytest.approx([0, 2 * half, 5 * half])
    assert timing.rises == pytest.approx([half, 4 * half, 6 * half])
    assert timing.stop == pytest.approx(9 * half)
    points = mp.clock_points(timing, 1.8)
    times, levels = zip(*points)
    assert np.interp(0.5 * half, times, levels) == 0.0
    assert np.interp(1.5 * half, times, levels) == 1.8
    assert np.interp(3.5 * half, times, levels) == 0.0


def test_strobe_marks_cover_every_strobe_window():
    timing = mp.clock([1] * 3)
    text = mp.strobe_marks(timing)
    assert text.startswith("vmarks marks 0 pwl(")
    corners = [float(word) for word in text.split("pwl(")[1].split(")")[0].replace("+", " ").split()[::2]]
    for edge in [*timing.starts[1:], timing.stop]:
        assert any(edge + 2e-9 < corner < edge + 4e-9 for corner in corners)
        assert any(edge + 13e-9 < corner < edge + 15e-9 for corner in corners)


def test_printed_value_is_read_once():
    lines = ["Circuit: x", "offset1 = -1.5e-03", "c1_f = 1.0e-12"]
    assert mp.printed(lines, "offset1") == -1.5e-3
    with pytest.raises(MeasureError):
        mp.printed(lines, "offset2")
    with pytest.raises(MeasureError):
        mp.printed(lines + ["offset1 = 2"], "offset1")
    with pytest.raises(MeasureError):
        mp.printed(["offset1 = nan"], "offset1")
    with pytest.raises(MeasureError):
        mp.printed(["offset1 = garbled"], "offset1")


# First integrator

def ideal_steps(cycles, gains, reference=1.0, offset=0.0, chopped=0.0, supply=0.0):
    """x1 step of each cycle for ideal units, the input path at the sum of the gains.

    chopped adds with the sign of the chopper state, and supply is the step change per volt of VDDA.
    """
    steps = []
    for cycle, state in zip(cycles, mp.chopper_states(cycles)):
        signs = np.where(np.array(cycle.sel) == 1, 1.0, -1.0)
        sign = 0 if state < 0 else 2 * state - 1
        steps.append(offset + cycle.u * np.sum(gains) - reference * np.sum(signs * gains) + sign * chopped + supply * cycle.supply)
    return np.array(steps)


def test_sequence_keeps_x1_within_half_a_volt():
    for step in (0.0, 0.1, -0.1):
        cycles = mp.int1_sequence(step)
        x1 = np.cumsum(ideal_steps(cycles, np.full(8, 0.125)))
        assert np.max(np.abs(x1)) <= 0.5 + 1e-9
        used = [index for index, cycle in enumerate(cycles) if cycle.role.startswith(("flip", "base", "hold", "input", "clear"))]
        assert np.max(np.abs(x1[used])) <= 0.25 + 1e-9
    assert [cycle.role for cycle in mp.int1_sequence()[:mp.RESET_CYCLES]] == ["reset"] * mp.RESET_CYCLES
    first = mp.RESET_CYCLES + mp.SETTLE_CYCLES
    roles = [cycle.role for cycle in mp.int1_sequence()]
    assert roles[first - 1] == "settle" and tuple(roles[first:first + len(mp.FULL_SCALE_ROLES)]) == mp.FULL_SCALE_ROLES
    assert not any(cycle.supply for cycle in mp.int1_sequence())


def test_reference_step_has_the_history_of_the_fast_step():
    cycles = mp.int1_sequence()
    roles = [cycle.role for cycle in cycles]
    fast, slow = roles.index("fast-"), roles.index("slow-")
    assert cycles[slow].scale == mp.STRETCH and cycles[fast].scale == 1
    for back in (1, 2):
        assert cycles[fast - back].sel == cycles[slow - back].sel
    states = mp.chopper_states(cycles)
    assert states[fast] == states[slow]
    steps = ideal_steps(cycles, np.full(8, 0.125))
    assert steps[fast - 1] == pytest.approx(1.0) and steps[slow - 1] == pytest.approx(1.0)


def test_chopper_states_match_where_cycles_are_compared():
    cycles = mp.int1_sequence(0.1)
    states = mp.chopper_states(cycles)
    assert states[:mp.RESET_CYCLES] == [-1] * mp.RESET_CYCLES
    assert states[mp.RESET_CYCLES:mp.RESET_CYCLES + 3] == [0, 1, 0]
    roles = [cycle.role for cycle in cycles]
    flips = {states[index] for index, role in enumerate(roles) if role.startswith("flip") or role == "base"}
    holds = [states[index] for index, role in enumerate(roles) if role == "hold-clean"]
    assert len(flips) == 1 and sorted(holds) == [0, 1]
    for u in mp.INPUTS_V:
        before = [states[index] for index, cycle in enumerate(cycles) if cycle.role == f"input{u:+.2f}" and not cycle.supply]
        after = [states[index] for index, cycle in enumerate(cycles) if cycle.role == f"input{u:+.2f}" and cycle.supply]
        assert before == after and len(before) == mp.INPUT_REPEAT and sorted(before) == [0, 0, 1, 1]


def test_chopper_source_follows_the_chopper_states():
    cycles = mp.int1_sequence()
    timing = mp.clock([cycle.scale for cycle in cycles])
    times, levels = zip(*mp.chopper_points(timing, 1.8, cycles))
    ends = timing.rises - 1e-9
    read = np.interp(ends, times, levels)
    states = mp.chopper_states(cycles)
    assert [int(level > 0.9) for level in read] == [max(state, 0) for state in states]
    assert min(time for time in times[1:]) == pytest.approx(timing.rises[mp.RESET_CYCLES] + mp.CH_DELAY)
    _, inverted = zip(*mp.chopper_points(timing, 1.8, cycles, inverted=True))
    assert np.allclose(np.array(levels) + np.array(inverted), 1.8)
    mp.chopper_check(read, states, 1.8)


def test_chopper_check_reads_ch_in_each_cycle():
    states = mp.chopper_states(mp.int1_sequence())[:8]
    levels = np.array([0.0 if state <= 0 else 1.8 for state in states])
    mp.chopper_check(levels, states, 1.8)
    with pytest.raises(MeasureError, match="cycles \\[3\\]"):
        mp.chopper_check(np.where(np.arange(8) == 3, 1.8 - levels, levels), states, 1.8)
    with pytest.raises(MeasureError):
        mp.chopper_check(1.8 - levels, states, 1.8)
    with pytest.raises(MeasureError):
        mp.chopper_check(np.where(np.arange(8) == 4, 0.9, levels), states, 1.8)
    with pytest.raises(MeasureError):
        mp.chopper_check(levels[:7], states, 1.8)


def test_input_code_holds_x1_at_each_input():
    for u in mp.INPUTS_V:
        sel = mp.input_code(u)
        assert mp.dac_level(sel, np.full(8, 0.125), 1.0) == pytest.approx(u)
    assert mp.input_code(-0.75) == (1, 0, 0, 0, 0, 0, 0, 0)
    for wrong in (0.3, 1.25):
        with pytest.raises(MeasureError):
            mp.input_code(wrong)


def test_dac_level_weighs_each_unit():
    gains = np.array([0.13, 0.12, 0.125, 0.125, 0.125, 0.125, 0.125, 0.125])
    assert mp.dac_level((1, 0, 0, 0, 0, 0, 0, 0), gains, 1.0) == pytest.approx(0.13 - 0.87)
    assert mp.dac_level((0, 1, 0, 0, 0, 0, 0, 0), gains, 2.0) == pytest.approx(2 * (0.12 - 0.88))


def test_supply_moves_only_inside_p1_of_the_ramp_cycle():
    cycles = mp.int1_sequence(0.1)
    timing = mp.clock([cycle.scale for cycle in cycles])
    points = mp.supply_points(timing, 1.8, cycles)
    ramp = [cycle.role for cycle in cycles].index("ramp")
    times, levels = zip(*points)
    assert len(points) == 3
    assert timing.rises[ramp] < times[1] < times[2] < timing.rises[ramp] + timing.highs[ramp]
    assert levels[0] == levels[1] == pytest.approx(1.8) and levels[2] == pytest.approx(1.9)
    assert all(cycle.supply == pytest.approx(0.1) for cycle in cycles[ramp + 1:])
    assert mp.supply_step(1.9) == -mp.supply_step(1.7) == -mp.SUPPLY_STEP


def test_reset_is_released_while_the_amplifier_idles():
    timing = mp.clock([1] * 8)
    times, levels = zip(*mp.reset_points(timing, 1.8))
    last = mp.RESET_CYCLES - 1
    assert timing.rises[last] < times[1] < timing.rises[last] + timing.highs[last] and levels[-1] == 1.8
    times, levels = zip(*mp.int2_reset_points(timing, 1.8))
    first = mp.INT2_RESET
    assert timing.starts[first] < times[1] < timing.rises[first] and levels[1] == 0.0


def test_settled_refuses_a_used_cycle_off_vcm():
    common = np.array([0.5, 0.8, 0.905, 0.895, 0.9])
    mp.settled(common, 0.9, [2, 3, 4])
    with pytest.raises(MeasureError, match="cycles \\[1\\]"):
        mp.settled(common, 0.9, [1, 2, 3])
    with pytest.raises(MeasureError):
        mp.settled(common + 0.0101, 0.9, [4])
    with pytest.raises(MeasureError):
        mp.settled(np.where(common > 0.9, math.nan, common), 0.9, [2, 3])
    with pytest.raises(MeasureError):
        mp.settled(common, 0.9, [])
    with pytest.raises(MeasureError):
        mp.settled(common, 0.9, [5])


def test_settled_level_is_the_median_of_the_last_used_cycles():
    common = np.array([0.95, 0.93, 0.931, 0.929, 0.93, 0.95])
    assert mp.settled_level(common, [1, 2, 3, 4]) == pytest.approx(0.93)
    assert mp.settled_level(common, [0, 1, 2, 3, 4, 5]) == pytest.approx(0.9305)
    mp.settled(common, mp.settled_level(common, [1, 2, 3, 4]), [1, 2, 3, 4], against="its settled level")
    with pytest.raises(MeasureError):
        mp.settled(common, 0.9, [1, 2, 3, 4])
    with pytest.raises(MeasureError):
        mp.settled_level(common, [1, 2, 3])
    with pytest.raises(MeasureError):
        mp.settled_level(np.where(common > 0.94, math.nan, common), [2, 3, 4, 5])


def test_agreeing_mean_of_chopper_pairs():
    # An alternating chopped offset cancels in each pair.
    assert mp.agreeing_mean([1e-3 + 5e-4, 1e-3 - 5e-4, 1e-3 + 5e-4, 1e-3 - 5e-4], 1e-6, "x") == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        mp.agreeing_mean([1e-3, 1e-3, 1.1e-3, 1e-3], 20e-6, "x")
    with pytest.raises(MeasureError):
        mp.agreeing_mean([1e-3, 1e-3, 1e-3], 20e-6, "x")
    with pytest.raises(MeasureError):
        mp.agreeing_mean([1e-3, math.nan, 1e-3, 1e-3], 20e-6, "x")


def test_unit_gains_recover_each_unit_from_its_flip():
    gains = np.array([0.124, 0.125, 0.126, 0.1255, 0.1245, 0.125, 0.1252, 0.1248])
    cycles = mp.int1_sequence()
    steps = ideal_steps(cycles, gains, offset=2e-4, chopped=3e-4)
    roles = [cycle.role for cycle in cycles]
    flips = [steps[roles.index(f"flip{unit}")] for unit in range(8)]
    changes = [-2 if mp.HALF_CODE[unit] else 2 for unit in range(8)]
    states = mp.chopper_states(cycles)
    state = states[roles.index("flip0")]
    base = [steps[index] for index, role in enumerate(roles) if role == "base" or role == "input+0.00" and states[index] == state]
    assert len(base) == 3 and states[roles.index("base")] == state
    assert mp.unit_gains(base, flips, changes, 1.0) == pytest.approx(gains, abs=1e-9)

    # A reference of 2 V halves every gain, and a swapped sign of change fails.
    assert mp.unit_gains(base, flips, changes, 2.0) == pytest.approx(gains / 2, abs=1e-9)
    with pytest.raises(MeasureError):
        mp.unit_gains(base, flips, [-change for change in changes], 1.0)

    # Bases of the other chopper state carry the chopped offset into every gain.
    other = [steps[index] for index, role in enumerate(roles) if role == "input+0.00" and states[index] != state]
    assert mp.unit_gains(other, flips, changes, 1.0) != pytest.approx(gains, abs=1e-5)


def test_unit_gains_refuse_garbled_input():
    with pytest.raises(MeasureError):
        mp.unit_gains([], [0.25] * 8, [2] * 8, 1.0)
    with pytest.raises(MeasureError):
        mp.unit_gains([0.0], [0.25] * 7, [2] * 7, 1.0)
    with pytest.raises(MeasureError):
        mp.unit_gains([0.0], [0.25] * 7 + [math.nan], [2] * 8, 1.0)
    with pytest.raises(MeasureError):
        mp.unit_gains([0.0], [0.25] * 8, [1] * 8, 1.0)


def test_fit_residual_of_a_bent_curve():
    inputs = np.array([-0.75, -0.5, 0.0, 0.5, 0.75])
    steps = 0.998 * inputs
    assert mp.fit_residual(inputs, steps) < 1e-12
    bent = steps + 1e-5 * (inputs / 0.75) ** 2
    assert 3e-6 < mp.fit_residual(inputs, bent) < 1e-5
    assert mp.fit_residual(inputs, bent, 2) < 1e-12
    with pytest.raises(MeasureError):
        mp.fit_residual(inputs[:4], steps[:4], 3)


def test_input_gain_is_sorted_and_must_span_the_range():
    u, steps = mp.input_gain([0.355, -0.71, 0.71, -0.355, 0.0], [0.35, -0.70, 0.70, -0.35, 0.001])
    assert list(u) == [-0.71, -0.355, 0.0, 0.355, 0.71]
    assert list(steps) == [-0.70, -0.35, 0.001, 0.35, 0.70]
    assert mp.gain_slope(u, 2 * u + 0.01) == pytest.approx(2)
    with pytest.raises(MeasureError):
        mp.input_gain([-0.71, 0.0, 0.71, 0.2], [0.0] * 4)
    with pytest.raises(MeasureError):
        mp.input_gain([-0.5, -0.2, 0.0, 0.2, 0.5], [0.0] * 5)
    with pytest.raises(MeasureError):
        mp.input_gain([-0.71, 0.0, 0.0, 0.3, 0.71], [0.0] * 5)


def test_settling_error_is_positive_when_short():
    assert mp.settling_error(-0.999, -1.0) == pytest.approx(1e-3)
    assert mp.settling_error(1.0005, 1.0) == pytest.approx(-5e-4)
    with pytest.raises(MeasureError):
        mp.settling_error(1.0, 0.0)
    with pytest.raises(MeasureError):
        mp.settling_error(math.nan, 1.0)


def test_slowest_rate_in_either_order():
    assert mp.slowest([9.4e7, 8.8e7]) == 8.8e7
    assert mp.slowest([8.8e7, 9.4e7]) == 8.8e7
    with pytest.raises(MeasureError):
        mp.slowest([])
    with pytest.raises(MeasureError):
        mp.slowest([9.4e7, math.nan])


def test_slew_rate_of_a_known_ramp():
    time = np.linspace(0, 100e-9, 1001)
    wave = np.clip((time - 20e-9) * 50e6, 0, 1.0)
    assert mp.slew_rate(time, wave, 10e-9, 90e-9) == pytest.approx(50e6, rel=1e-3)
    assert mp.slew_rate(time, -wave, 10e-9, 90e-9) == pytest.approx(50e6, rel=1e-3)
    with pytest.raises(MeasureError):
        mp.slew_rate(time, wave, 10e-9, 12e-9)
    with pytest.raises(MeasureError):
        mp.slew_rate(time, wave, 50e-9, 150e-9)


def test_phase_samples_need_one_edge_per_cycle():
    time = np.linspace(0, 4e-6, 4001)
    phase = np.where((time % 1e-6) < 0.5e-6, 1.8, 0.0)
    values = time * 1e6
    found, sampled = mp.phase_samples(time, values, phase, 0.9, 4)
    assert found == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6], abs=2e-9)
    assert sampled == pytest.approx([0.5, 1.5, 2.5, 3.5], abs=2e-3)
    with pytest.raises(MeasureError):
        mp.phase_samples(time, values, phase, 0.9, 5)


# Amplifiers

def unity_feedback_sweep(gain, offset, swing=1.2, drives=np.arange(-1.5, 1.51, 0.05)):
    """vin and vout of an amplifier vout = swing*tanh(gain*(vin + offset)/swing) with vin = drive - vout."""
    vin, vout = [], []
    for drive in drives:
        low, high = -swing, swing
        for _ in range(200):
            out = (low + high) / 2
            if swing * np.tanh(gain * (drive - out + offset) / swing) > out:
                low = out
            else:
                high = out
        vin.append(drive - out)
        vout.append(out)
    return np.array(vin), np.array(vout)


def test_open_loop_gain_and_offset_free_transfer():
    vin, vout = unity_feedback_sweep(2000.0, 3e-3)
    shifted, out, gain = mp.open_loop(vin, vout)
    assert gain == pytest.approx(2000, rel=0.02)
    assert np.interp(0.0, out, shifted) == pytest.approx(0, abs=1e-9)
    assert np.interp(0.0, shifted, out) == pytest.approx(0, abs=1e-3)

    # The same amplifier at half the gain reads half.
    assert mp.open_loop(*unity_feedback_sweep(1000.0, 3e-3))[2] == pytest.approx(1000, rel=0.02)


def test_open_loop_refuses_a_short_or_garbled_sweep():
    vin, vout = unity_feedback_sweep(2000.0, 0.0, swing=0.5)
    with pytest.raises(MeasureError):
        mp.open_loop(vin, vout)
    vin, vout = unity_feedback_sweep(2000.0, 0.0)
    with pytest.raises(MeasureError):
        mp.open_loop(vin[::-1], vout[::-1])
    vout = vout.copy()
    vout[10] = math.nan
    with pytest.raises(MeasureError):
        mp.open_loop(vin, vout)


def test_band_power_of_white_and_flicker_noise():
    frequency = np.logspace(np.log10(39), np.log10(12e3), 200)
    white = np.full_like(frequency, 10e-9)
    assert mp.band_power(frequency, white) == pytest.approx(1e-16 * (10e3 - 39), rel=1e-6)

    # 1 uV/sqrt(Hz) at 1 kHz falling as 1/sqrt(f) gives 1e-9 * ln(10e3/39) V^2 over the band.
    flicker = 1e-6 * np.sqrt(1e3 / frequency)
    assert mp.band_power(frequency, flicker) == pytest.approx(1e-9 * math.log(10e3 / 39), rel=1e-3)


def test_band_power_needs_the_whole_band():
    frequency = np.logspace(np.log10(39), np.log10(9.8e3), 50)
    with pytest.raises(MeasureError):
        mp.band_power(frequency, np.ones_like(frequency))
    frequency = np.logspace(np.log10(39), np.log10(12e3), 50)
    density = np.ones_like(frequency)
    density[3] = -1
    with pytest.raises(MeasureError):
        mp.band_power(frequency, density)


def test_density_at_interpolates_on_log_scales():
    frequency = np.logspace(3, 7, 9)
    flicker = 1e-6 * np.sqrt(1e3 / frequency)
    assert mp.density_at(frequency, flicker, 1.28e6) == pytest.approx(1e-12 * 1e3 / 1.28e6, rel=1e-9)
    with pytest.raises(MeasureError):
        mp.density_at(frequency, flicker, 2e7)
    with pytest.raises(MeasureError):
        mp.density_at(frequency[::-1], flicker, 1e5)


OTA_TEXT = """.subckt amp VDDA VSS INP INN
* pair
XMinp da INP tail VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XMdioa da da VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
.ends amp"""


def test_device_noise_names_follow_ngspice():
    names = mp.device_noise_names(OTA_TEXT, "xota1")
    assert names == {"XMinp": "onoise.m.xota1.xminp.msky130_fd_pr__pfet_01v8_lvt",
                     "XMdioa": "onoise.m.xota1.xmdioa.msky130_fd_pr__nfet_01v8"}
    with pytest.raises(MeasureError):
        mp.device_noise_names(".subckt amp A\nXbad a b c\n.ends amp", "xota1")


def noise_table(pair_scale=1.0, diode_scale=1.0, gain=2.0):
    """Output densities of a pair with 10 nV/sqrt(Hz) white and a diode with flicker of 100 nV/sqrt(Hz) at 1 kHz."""
    frequency = np.logspace(np.log10(39), np.log10(2e6), 120)
    pair = pair_scale * np.full_like(frequency, 10e-9)
    diode = diode_scale * 100e-9 * np.sqrt(1e3 / frequency)
    total = np.sqrt(pair ** 2 + diode ** 2)
    return {"frequency": frequency, "inoise_spectrum": total, "onoise_spectrum": gain * total,
            "pair": gain * pair, "diode": gain * diode}


def test_noise_split_counts_chopped_devices_at_fs_over_2():
    devices = {"XMinp": "pair", "XMdioa": "diode"}
    outside, chopped, shares, total = mp.noise_split(noise_table(), devices, ("XMdioa",))
    width = 10e3 - 39
    assert outside == pytest.approx(1e-16 * width, rel=1e-3)
    assert chopped == pytest.approx(1e-14 * 1e3 / 1.28e6 * width, rel=1e-3)
    assert shares["XMdioa"] == pytest.approx(1e-14 * 1e3 * math.log(10e3 / 39), rel=1e-3)
    assert total == pytest.approx(outside + shares["XMdioa"], rel=1e-6)

    # the other way round, the pair is the chopped one
    outside, chopped, _, _ = mp.noise_split(noise_table(), devices, ("XMinp",))
    assert chopped == pytest.approx(1e-16 * width, rel=1e-3)
    assert outside == pytest.approx(1e-14 * 1e3 * math.log(10e3 / 39), rel=1e-3)


def test_noise_split_refuses_a_missing_device_or_a_sum_over_the_total():
    devices = {"XMinp": "pair", "XMdioa": "diode"}
    with pytest.raises(MeasureError, match="XMsinkp"):
        mp.noise_split(noise_table(), devices, ("XMdioa", "XMsinkp"))
    table = noise_table()
    table["diode"] = 2 * table["diode"]
    with pytest.raises(MeasureError, match="over the total"):
        mp.noise_split(table, devices, ("XMdioa",))
    table = noise_table()
    table["inoise_spectrum"] = np.zeros_like(table["inoise_spectrum"])
    with pytest.raises(MeasureError):
        mp.noise_split(table, devices, ("XMdioa",))


def test_read_table_by_column_name(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency inoise_spectrum\n 1.0e1 2.0e-6\n 1.0e2 1.0e-6\n")
    table = mp.read_table(path, ["frequency", "inoise_spectrum"])
    assert list(table["inoise_spectrum"]) == [2e-6, 1e-6]
    with pytest.raises(MeasureError):
        mp.read_table(path, ["onoise_spectrum"])
    path.write_text(" frequency inoise_spectrum\n 1.0e1 2.0e-6\n 1.0e2 garbled\n")
    with pytest.raises(MeasureError):
        mp.read_table(path, ["frequency"])
    with pytest.raises(MeasureError):
        mp.read_table(tmp_path / "missing.txt", ["frequency"])


# Quantizer

def test_decisions_refuse_a_level_near_mid_rail():
    assert list(mp.decisions([0.0, 1.8, 0.1], 1.8)) == [False, True, False]
    with pytest.raises(MeasureError):
        mp.decisions([0.0, 0.9], 1.8)


def test_resolved_flags_mid_rail_levels():
    said, left = mp.resolved([0.0, 1.8, 0.9, 0.3, 1.5], 1.8)
    assert said.tolist() == [False, True, False, False, True]
    assert left.tolist() == [False, False, True, False, False]
    with pytest.raises(MeasureError):
        mp.resolved([0.0, math.nan], 1.8)
    with pytest.raises(MeasureError):
        mp.resolved([], 1.8)


def test_comparator_threshold_at_a_flip_or_where_it_did_not_resolve():
    inputs = np.array([-0.2, -0.1, 0.0, 0.1])
    assert mp.comparator_threshold(inputs, [False, False, True, True], [False] * 4) == pytest.approx((-0.05, 1))
    assert mp.comparator_threshold(inputs, [False, True, True, True], [False] * 4) == pytest.approx((-0.15, 0))

    # the step that did not resolve is the threshold, whichever way its level leans
    assert mp.comparator_threshold(inputs, [False, False, True, True], [False, False, True, False]) == pytest.approx((0.0, 2))
    assert mp.comparator_threshold(inputs, [False, True, True, True], [False, True, False, False]) == pytest.approx((-0.1, 1))

    # outside the bracket of the others, twice in one ramp, or a garbled mask fails
    with pytest.raises(MeasureError):
        mp.comparator_threshold(inputs, [False, True, True, True], [False, False, True, False])
    with pytest.raises(MeasureError):
        mp.comparator_threshold(inputs, [False, False, True, True], [False, True, True, False])
    with pytest.raises(MeasureError):
        mp.comparator_threshold(inputs, [False, False, True, True], [False] * 3)


def test_flip_point_is_the_midpoint_of_its_bracket():
    inputs = np.array([-0.2, -0.1, 0.0, 0.1])
    assert mp.flip_point(inputs, [False, False, True, True]) == pytest.approx((-0.05, -0.1, 0.0))
    assert mp.flip_point(inputs, [False, True, True, True]) == pytest.approx((-0.15, -0.2, -0.1))
    for garbled in ([False, True, False, True], [True, True, True, True], [False] * 4, [True, False, False, False]):
        with pytest.raises(MeasureError):
            mp.flip_point(inputs, garbled)
    with pytest.raises(MeasureError):
        mp.flip_point(inputs[::-1], [False, False, True, True])


def test_summer_gain_and_offset():
    y = np.linspace(-1, 1, 11)
    assert mp.summer_gain(y, 0.29 * y + 1e-3) == pytest.approx((0.29, 1e-3))
    with pytest.raises(MeasureError):
        mp.summer_gain(y, -0.29 * y)
    with pytest.raises(MeasureError):
        mp.summer_gain(y[:2], y[:2])


def test_fine_inputs_fill_each_bracket_once():
    inputs = mp.fine_inputs([(-0.15, -0.10), (0.10, 0.15), (0.10, 0.15)], points=3)
    assert inputs == pytest.approx([-0.1375, -0.125, -0.1125, 0.1125, 0.125, 0.1375])


def test_reset_starts_after_each_strobe():
    strobes = np.array([100e-9, 400e-9, 700e-9])
    enables = np.array([30e-9, 130e-9, 430e-9, 730e-9])
    assert mp.reset_starts(strobes, enables) == pytest.approx([130e-9, 430e-9, 730e-9])
    with pytest.raises(MeasureError):
        mp.reset_starts(strobes, enables[:3])
    with pytest.raises(MeasureError):
        mp.reset_starts(strobes, np.array([130e-9, 730e-9, 760e-9]))
    with pytest.raises(MeasureError):
        mp.reset_starts([], enables)


def test_quantizer_readings_at_each_strobe():
    cycles, inputs = 5, np.array([-0.2, 0.0, 0.2])
    time = np.arange(0, cycles * 300e-9, 0.1e-9)
    phase = time % 300e-9
    strobe = np.where((phase > 100e-9) & (phase < 150e-9), 1.8, 0.0)
    enable = np.where((phase > 130e-9) & (phase < 250e-9), 1.8, 0.0)
    index = np.clip(np.floor((time + 50e-9) / 300e-9).astype(int) - 2, 0, 2)
    s = 0.29 * inputs[index]
    waves = {"time": time, "v(strobe)": strobe, "v(p2d)": enable, "v(sp)": 0.9 + s / 2, "v(sn)": 0.9 - s / 2,
             "v(x2p)": np.full_like(time, 0.9), "v(x2n)": np.full_like(time, 0.9)}
    for k in range(8):
        waves[f"v(d{k})"] = np.where(s > 0.29 * (0.25 * k - 0.875), 1.8, 0.0)
    y, s_read, x2, decided, unsettled = mp.quantizer_readings(waves, inputs, cycles, 1.8)
    assert y == pytest.approx(inputs)
    assert s_read == pytest.approx(0.29 * inputs)
    assert decided[3].tolist() == [False, True, True] and decided[4].tolist() == [False, False, True]
    assert not np.any(unsettled)

    # A latch that is still mid-rail 20 ns after the strobe but resolved before P2D rise counts as
    # decided, one still mid-rail then is flagged, and a change after P2D rise is not read.
    waves["v(d3)"] = np.where((phase > 100e-9) & (phase < 120e-9) & (index == 1), 0.9, waves["v(d3)"])
    waves["v(d4)"] = np.where((phase > 100e-9) & (phase < 200e-9) & (index == 1), 0.9, waves["v(d4)"])
    waves["v(d2)"] = np.where((phase > 140e-9) & (index == 2), 0.0, waves["v(d2)"])
    _, _, _, decided, unsettled = mp.quantizer_readings(waves, inputs, cycles, 1.8)
    assert decided[3].tolist() == [False, True, True] and unsettled[4].tolist() == [False, True, False]
    assert decided[2].tolist() == [True, True, True]
    assert np.count_nonzero(unsettled) == 1
    with pytest.raises(MeasureError):
        mp.quantizer_readings(waves, inputs, cycles + 1, 1.8)


# Supply

def test_supply_coefficients_per_cycle_and_per_input():
    # Two inputs, four cycles each; the chopped offset alternates and cancels in each pair.
    chopped = np.array([1e-4, -1e-4, 1e-4, -1e-4])
    nominal = np.array([0.01 + chopped, -0.02 + chopped])
    moved = nominal + np.array([[0.1 * 1e-3], [0.1 * -2e-3]])
    cycles = mp.supply_per_cycle(nominal, moved, 0.1, 1.0)
    assert cycles[0] == pytest.approx([1e-3] * 4) and cycles[1] == pytest.approx([-2e-3] * 4)
    assert mp.supply_figures(cycles) == pytest.approx([1e-3, -2e-3])
    assert mp.supply_figures(mp.supply_per_cycle(nominal, moved, 0.1, 0.5)) == pytest.approx([2e-3, -4e-3])
    assert mp.supply_figures(mp.supply_per_cycle(nominal, moved, -0.1, 1.0)) == pytest.approx([-1e-3, 2e-3])
    assert mp.supply_figures(mp.supply_per_cycle(moved, nominal, 0.1, 1.0)) == pytest.approx([-1e-3, 2e-3])

    # A chopped supply coefficient alternates from cycle to cycle and its pairs still agree.
    assert mp.supply_figures([[1.5e-3, 0.5e-3, 1.5e-3, 0.5e-3]]) == pytest.approx([1e-3])

    # Pairs that disagree by more than 10 % fail, and within the floor they pass.
    with pytest.raises(MeasureError):
        mp.supply_figures([[2e-3, 2e-3, 2.3e-3, 2.3e-3]])
    with pytest.raises(MeasureError):
        mp.supply_figures([[2.3e-3, 2.3e-3, 2e-3, 2e-3]])
    assert mp.supply_figures([[1e-4, 1e-4, 1.8e-4, 1.8e-4], [0.0] * 4]) == pytest.approx([1.4e-4, 0.0])
    with pytest.raises(MeasureError):
        mp.supply_figures([[1e-4, 1e-4, 2.2e-4, 2.2e-4]])

    # garbled input
    with pytest.raises(MeasureError):
        mp.supply_per_cycle(nominal, moved[:, :3], 0.1, 1.0)
    with pytest.raises(MeasureError):
        mp.supply_per_cycle(nominal[:, :2], moved[:, :2], 0.1, 1.0)
    with pytest.raises(MeasureError):
        mp.supply_per_cycle(nominal, np.where(moved > 0, math.nan, moved), 0.1, 1.0)
    with pytest.raises(MeasureError):
        mp.supply_per_cycle(nominal, moved, 0.0, 1.0)
    with pytest.raises(MeasureError):
        mp.supply_figures([[1e-3, 1e-3, 1e-3]])
    with pytest.raises(MeasureError):
        mp.supply_figures([[1e-3, math.nan, 1e-3, 1e-3]])


def test_largest_keeps_its_sign_in_either_order():
    assert mp.largest([1e-4, -3e-4, 2e-4]) == -3e-4
    assert mp.largest([2e-4, -3e-4, 1e-4][::-1]) == -3e-4
    assert mp.largest([-1e-4, 3e-4]) == 3e-4
    assert mp.largest([3e-4, -1e-4]) == 3e-4
    with pytest.raises(MeasureError):
        mp.largest([])
    with pytest.raises(MeasureError):
        mp.largest([1e-4, math.nan])


# C1 from the netlist

EXTRACTED = "\n".join(
    [".subckt nemsd_int1 VDDA VSS"]
    + [f"X{10 + k} xcore_topp xcore_xu{k}_bp sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76" for k in range(8)]
    + [f"X{30 + k} xcore_topn xcore_xu{k}_bn sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76" for k in range(8)]
    + ["X50 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76", ".ends nemsd_int1"])

SCHEMATIC = """.subckt nemsd_int1_unit VDDA VSS VINP VINN VREFP VREFN SEL DACEN P1 P1B TOPP TOPN
XC1p TOPP bp sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.76
XC1n TOPN bn sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.76
.ends nemsd_int1_unit
.subckt nemsd_int1_core VDDA VSS
""" + "\n".join(f"Xu{k} VDDA VSS VINP VINN VREFP VREFN SEL{k} dacen P1 p1b topp topn nemsd_int1_unit" for k in range(8)) + "\n.ends nemsd_int1_core\n"


def test_c1_units_from_an_extracted_or_schematic_netlist():
    assert mp.c1_units(EXTRACTED) == [(7.76, 7.76)] * 8
    assert mp.c1_units(SCHEMATIC) == [(7.5, 7.76)] * 8


def test_c1_units_refuse_a_wrong_count():
    with pytest.raises(MeasureError):
        mp.c1_units("\n".join(line for line in EXTRACTED.splitlines() if "xcore_xu7_bp" not in line))
    with pytest.raises(MeasureError):
        mp.c1_units(SCHEMATIC.replace("Xu7 ", "* Xu7 "))
    with pytest.raises(MeasureError):
        mp.c1_units(".subckt nemsd_int1\n.ends\n")


def test_subcircuit_by_name():
    block = mp.subcircuit(SCHEMATIC, "nemsd_int1_unit")
    assert block.startswith(".subckt nemsd_int1_unit") and block.endswith(".ends nemsd_int1_unit")
    assert "nemsd_int1_core" not in block
    with pytest.raises(MeasureError):
        mp.subcircuit(SCHEMATIC, "nemsd_int1_ota")



def test_subcircuit_ends_bare_or_named():
    kit = ".subckt sky130_fd_sc_hd__inv_1 A Y\nX0 Y A\n.ends\n\n.subckt sky130_fd_sc_hd__inv_2 A Y\n.ends\n"
    assert mp.subcircuit(kit, "sky130_fd_sc_hd__inv_1") == ".subckt sky130_fd_sc_hd__inv_1 A Y\nX0 Y A\n.ends"
    with pytest.raises(MeasureError):
        mp.subcircuit(kit, "sky130_fd_sc_hd__inv_4")


# Parameter file

def test_ideal_parameter_set_passes():
    assert mp.check_params(ideal_params())


@pytest.mark.parametrize("path", [("corner",), ("int1", "c1_f"), ("int2", "noise_v2"), ("quantizer",), ("supply", "coefficient"),
                                  ("int1", "input_gain", "step_v"), ("int1", "chopped_offset_v"), ("int1", "summing_cap_f"),
                                  ("int1", "chopped_noise_v2"), ("supply", "u_v")])
def test_missing_key_fails_with_its_name(path):
    params = ideal_params()
    holder = params
    for key in path[:-1]:
        holder = holder[key]
    del holder[path[-1]]
    with pytest.raises(MeasureError, match=path[-1]):
        mp.check_params(params)


def test_wrong_type_length_or_value_fails():
    changes = [lambda p: p["int1"].update(dac_unit_gain=[0.125] * 7),
               lambda p: p["int1"].update(offset_v=math.nan),
               lambda p: p.update(sample="0"),
               lambda p: p["quantizer"].update(thresholds_v=[0.1] * 8),
               lambda p: p["int1"]["transfer"].update(vout_v=[0.0] * 4),
               lambda p: p["int2"]["transfer"].update(vin_v=[1.0, 0.5, 0.0, -0.5, -1.0]),
               lambda p: p["summer"].update(gain=True),
               lambda p: p["int1"].update(chopped_offset_v="1e-3"),
               lambda p: p["int1"].update(summing_cap_f=-3e-13),
               lambda p: p["int1"].update(chopped_noise_v2=math.inf),
               lambda p: p.update(supply={"coefficient": 1e-3}),
               lambda p: p["supply"].update(coefficient=[0.0] * 4),
               lambda p: p["supply"].update(coefficient=0.0),
               lambda p: p["supply"].update(coefficient=1e-3),
               lambda p: p["supply"].update(u_v=[0.71, 0.355, 0.0, -0.355, -0.71]),
               lambda p: p["supply"].update(u_v=[-0.75, -0.5, 0.5, 0.0, 0.75]),
               lambda p: p["supply"].update(u_v=[-0.5, 0.0, 0.5], coefficient=[0.0] * 3)]
    for change in changes:
        params = copy.deepcopy(ideal_params())
        change(params)
        with pytest.raises(MeasureError):
            mp.check_params(params)


# Command

def test_command_exits_non_zero_outside_signoff(monkeypatch):
    for name in ("DIR", "CORNER", "HEADER", "NETLIST", "VDD", "TEMP", "VREFP", "VREFN", "VCM", "SEED"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(SystemExit) as stopped:
        mp.main()
    assert stopped.value.code not in (0, None)


def test_deck_with_an_error_fails(tmp_path):
    with pytest.raises(MeasureError):
        mp.run(tmp_path, "broken", "* broken deck\nr1 a 0 1k\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n")


def test_leak_slope_from_steps_against_their_levels():
    levels = np.array([-0.035, -0.036, 0.23, 0.231, -0.037])
    steps = 1e-4 - 0.002 * levels
    assert mp.leak_slope(levels, steps) == pytest.approx(0.002)
    assert mp.leak_slope(levels, 1e-4 + 0.002 * levels) == pytest.approx(-0.002)
    with pytest.raises(MeasureError):
        mp.leak_slope(levels[:2], steps[:2])
    with pytest.raises(MeasureError):
        mp.leak_slope([0.0, 0.01, 0.02], [0.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        mp.leak_slope(levels, np.where(levels > 0.2, math.nan, steps))


def test_leak_and_correction_refer_steps_to_zero():
    # An integrator that keeps 0.998 of its output: a hold from 0.25 V steps by -0.5 mV on a base of 0.1 mV.
    lost = mp.leak([1e-4, 1e-4], 1e-4 - 0.002 * 0.25, 0.25)
    assert lost == pytest.approx(0.002)
    assert mp.leak([1e-4], 1e-4 + 0.002 * 0.25, 0.25) == pytest.approx(-0.002)
    assert mp.corrected([0.2490, -0.2505], [0.25, 0.0], 0.002) == pytest.approx([0.2495, -0.2505])
    with pytest.raises(MeasureError):
        mp.leak([], 0.0, 0.25)
    with pytest.raises(MeasureError):
        mp.leak([0.0], 0.0, 0.01)
    with pytest.raises(MeasureError):
        mp.corrected([0.1, 0.2], [0.0], 0.002)


def test_drift_of_x2_per_cycle():
    assert mp.drift([0.0, 7.5e-3, 15e-3, 22.5e-3]) == pytest.approx(7.5e-3)
    assert mp.drift([0.0, -2e-3]) == pytest.approx(-2e-3)
    with pytest.raises(MeasureError):
        mp.drift([0.0])


def test_x1_moves_only_between_p2a_fall_and_the_next_p2():
    timing = mp.clock([1, 1])
    points = mp.x1_points(timing, 0.9, [0.2, -0.2])
    times, levels = zip(*points["X1P"])
    assert np.interp(timing.rises[0] - 1e-9, times, levels) == pytest.approx(1.0)
    assert np.interp(timing.rises[0] + 5e-9, times, levels) == pytest.approx(1.0)
    assert np.interp(timing.rises[0] + 20e-9, times, levels) == pytest.approx(0.9)
    assert np.interp(timing.starts[1] + 10e-9, times, levels) == pytest.approx(0.9)
    assert np.interp(timing.rises[1] - 1e-9, times, levels) == pytest.approx(0.8)
    times, levels = zip(*points["X1N"])
    assert np.interp(timing.rises[1] - 1e-9, times, levels) == pytest.approx(1.0)


# Read the corner from signoff's settings, nominal and with a mismatch seed
def test_environment_corner(monkeypatch):
    import model_params
    values = {"CORNER": "ss_1v7_m40", "HEADER": "h.spice", "NETLIST": "n.spice", "VDD": "1.7", "TEMP": "-40",
              "VREFP": "1.4", "VREFN": "0.4", "VCM": "0.9", "SEED": ""}
    for key, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    corner = model_params.environment_corner()
    assert corner["vdd"] == 1.7 and corner["temp"] == -40.0 and corner["sample"] == 0 and corner["name"] == "ss_1v7_m40"
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert model_params.environment_corner()["sample"] == 3
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SystemExit):
        model_params.environment_corner()


# Amplifier deck

def fake_ota_run(folder, high=1.2e-3, low=-0.4e-3, gate_phase=90.0):
    """A stand-in for ngspice that writes the amplifier deck's tables and prints its figures."""
    def run(where, name, text):
        assert name == "ota" and "@" not in text
        drive = np.linspace(-1.5, 1.5, 61)
        out = 1.4 * np.tanh(drive / 1.4)
        (where / "ota_transfer.txt").write_text(
            " v(i1p,i1n) v(o1p,o1n) v(i2p,i2n) v(o2p,o2n)\n"
            + "\n".join(f" {o / 1000:.9e} {o:.9e} {o / 1000:.9e} {o:.9e}" for o in out) + "\n")
        ota1 = mp.subcircuit((mp.ROOT / "cells" / "nemsd_int1.spice").read_text(), "nemsd_int1_ota")
        columns = list(mp.device_noise_names(ota1, "xota1").values())
        frequency = np.logspace(np.log10(39), np.log10(2e6), 60)
        each = 1e-9 / math.sqrt(len(columns))
        rows = [[f, 1e-9, 1e-9] + [each] * len(columns) for f in frequency]
        (where / "ota1_noise.txt").write_text(" frequency inoise_spectrum onoise_spectrum " + " ".join(columns) + "\n"
                                              + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
        (where / "ota2_noise.txt").write_text(" frequency inoise_spectrum\n"
                                              + "\n".join(f" {f:.9e} 2e-9" for f in np.logspace(np.log10(39), np.log10(12e3), 20)) + "\n")
        return [f"offset1_high = {high}", f"offset1_low = {low}", "offset2 = 0", "c1_f = 1.0e-12", "gate_f = 3.2e-13",
                f"gate_phase = {gate_phase}"]
    return run


def fake_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    return {"name": "tt_1v8_27", "header": str(tmp_path / "header.spice"), "netlist": str(netlist), "vdd": 1.8, "temp": 27.0,
            "vrefp": 1.4, "vrefn": 0.4, "vcm": 0.9, "sample": 0}


def test_amplifier_deck_writes_every_key_of_its_part(tmp_path, monkeypatch):
    monkeypatch.setattr(mp, "run", fake_ota_run(tmp_path))
    params = {"int1": {}, "int2": {}}
    mp.measure_otas(tmp_path, fake_corner(tmp_path), params)
    gain = params["int1"]["dc_gain"]
    assert set(params["int1"]) == {"c1_f", "summing_cap_f", "dc_gain", "transfer", "offset_v", "chopped_offset_v", "noise_v2",
                                   "chopped_noise_v2"}
    assert set(params["int2"]) == {"dc_gain", "transfer", "noise_v2"}
    assert params["int1"]["offset_v"] == pytest.approx(0.4e-3 * (1 + 1 / gain))
    assert params["int1"]["chopped_offset_v"] == pytest.approx(0.8e-3 * (1 + 1 / gain))
    assert params["int1"]["summing_cap_f"] == pytest.approx(3.2e-13)

    # every device carries an equal share of 1 nV/sqrt(Hz), so the chopped part is its count over the whole
    devices = mp.device_noise_names(mp.subcircuit((mp.ROOT / "cells" / "nemsd_int1.spice").read_text(), "nemsd_int1_ota"), "x")
    part = len(mp.CHOPPED) / len(devices)
    assert params["int1"]["chopped_noise_v2"] == pytest.approx(1e-18 * (10e3 - 39) * part, rel=1e-6)
    assert params["int1"]["noise_v2"] == pytest.approx(1e-18 * (10e3 - 39) * (1 - part), rel=1e-6)


def test_amplifier_deck_swapped_states_swap_the_chopped_sign(tmp_path, monkeypatch):
    monkeypatch.setattr(mp, "run", fake_ota_run(tmp_path, high=-0.4e-3, low=1.2e-3))
    params = {"int1": {}, "int2": {}}
    mp.measure_otas(tmp_path, fake_corner(tmp_path), params)
    assert params["int1"]["chopped_offset_v"] < 0 < params["int1"]["offset_v"]


def test_amplifier_deck_refuses_an_input_that_is_not_a_capacitance(tmp_path, monkeypatch):
    monkeypatch.setattr(mp, "run", fake_ota_run(tmp_path, gate_phase=45.0))
    with pytest.raises(MeasureError, match="not a capacitance"):
        mp.measure_otas(tmp_path, fake_corner(tmp_path), {"int1": {}, "int2": {}})


def test_cell_parameters_outside_subcircuits_only():
    text = ".include sizes.spice\n.param a=1 b=2\n.subckt x A\n.param c=3\nX1 A A m\n.ends x\n.param d=4\n"
    assert mp.cell_parameters(text) == ".param a=1 b=2\n.param d=4"
    assert mp.cell_parameters(".subckt x A\n.ends\n") == ""


def test_cell_parameters_hold_the_chopper_widths():
    text = mp.cell_parameters((mp.ROOT / "cells" / "nemsd_int1.spice").read_text())
    assert "int1_chi_w" in text and "int1_cho_w" in text
