"""Tests of the modulator bench's measurements."""

import math

import numpy as np
import pytest

import measure
from measure import MeasureError


# sinc2 average

def test_weights_are_a_symmetric_triangle():
    weights = measure.sinc2_weights(128)
    assert weights.sum() == pytest.approx(1)
    assert weights[0] == pytest.approx(weights[-1])
    assert weights[63] == pytest.approx(64 * weights[0])
    assert np.argmax(weights) in (63, 64)


def test_constant_code_pattern_gives_its_level():
    # Codes alternating 1 and 2 average to 1.5, which is (1.5 - 4)/4 = -0.625 FS.
    codes = np.array([1, 2] * 80)
    assert measure.average_code(codes) == pytest.approx(-0.625, abs=1e-3)
    assert measure.dc_error_pct(codes, -0.625) == pytest.approx(0, abs=0.1)
    assert measure.dc_error_pct(codes, -0.7) == pytest.approx(7.5, abs=0.1)


def test_sign_of_the_input_matters():
    codes = np.array([5, 6] * 80)
    assert measure.average_code(codes) > 0
    assert measure.dc_error_pct(codes, 0.375) == pytest.approx(0, abs=0.1)
    assert measure.dc_error_pct(codes, -0.375) == pytest.approx(75, abs=0.1)


def test_start_up_cycles_are_discarded():
    codes = np.array([8] * 32 + [3, 4] * 64)
    assert measure.average_code(codes) == pytest.approx(-0.125, abs=1e-3)


def test_weighting_is_not_flat():
    # Code 5 in the middle half of the window and 4 at its ends: the triangle puts 3/4 of its weight in the
    # middle half, so the mean is 0.1875 FS, where a flat mean would give 0.125 FS.
    window = np.array([4] * 32 + [5] * 64 + [4] * 32)
    codes = np.concatenate([[4] * 32, window])
    assert measure.average_code(codes) == pytest.approx(0.1875, abs=0.002)


def test_short_or_stuck_code_fails():
    with pytest.raises(MeasureError):
        measure.average_code(np.array([3, 4] * 50))
    with pytest.raises(MeasureError):
        measure.average_code(np.array([4] * 160))


def test_code_that_settles_after_start_up_is_read():
    codes = np.array([0] + [4] * 159)
    assert measure.average_code(codes) == pytest.approx(0)
    with pytest.raises(MeasureError):
        measure.average_code(np.array([9, 4] * 80))


# Code bits

def test_decode_reads_most_significant_first():
    bits = [np.array([0.0, 1.8]), np.array([0.0, 0.0]), np.array([1.8, 0.0]), np.array([1.8, 0.0])]
    assert list(measure.decode(bits, 1.8)) == [3, 8]


def test_decode_refuses_mid_rail_level():
    bits = [np.array([0.9]), np.array([0.0]), np.array([0.0]), np.array([0.0])]
    with pytest.raises(MeasureError):
        measure.decode(bits, 1.8)


def test_sample_refuses_instants_outside():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.sample(time, np.array([0.0, 2.0, 4.0]), [0.5, 1.5]) == pytest.approx([1.0, 3.0])
    with pytest.raises(MeasureError):
        measure.sample(time, time, [2.5])


# Power

def test_power_of_a_pulse_train_over_whole_cycles():
    # 1 mW for the first quarter of each 400 ns cycle, 0 otherwise: 0.25 mW on average.
    period = 400e-9
    time = np.linspace(0, 10 * period, 40001)
    phase = (time % period) / period
    power = np.where(phase < 0.25, 1e-3, 0.0)
    assert measure.average_power(time, [power], 2 * period, period, 6) == pytest.approx(0.25e-3, rel=0.01)
    assert measure.average_power(time, [power, power], 2 * period, period, 6) == pytest.approx(0.5e-3, rel=0.01)


def test_power_keeps_the_sign_of_a_source_that_sinks():
    time = np.linspace(0, 1e-6, 101)
    assert measure.average_power(time, [np.full(101, 1e-3), np.full(101, -0.25e-3)], 0, 1e-7, 10) == pytest.approx(0.75e-3)


def test_power_window_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, [np.ones(11)], 0.5e-6, 1e-7, 10)


# Start-up

def settling(early, level, count=40):
    return list(early) + [level] * (count - len(early))


def test_start_up_counts_the_last_cycle_outside():
    first = settling([0.95, 0.93, 0.905, 0.901], 0.9)
    second = settling([0.9, 0.9, 0.9, 0.86, 0.875, 0.88], 0.88)
    assert measure.startup_cycles([first, second]) == 4
    assert measure.startup_cycles([second, first]) == 4


def test_start_up_holds_to_the_settled_level_not_to_the_first():
    # The common mode moves 30 mV and stays: the count ends where it reaches the new level.
    wave = settling([0.9] * 10 + [0.91, 0.925], 0.93)
    assert measure.startup_cycles([wave]) == 11


def test_start_up_that_never_settles_is_nan():
    wave = [0.9 + 0.02 * (n % 2) for n in range(40)]
    assert math.isnan(measure.startup_cycles([wave]))


def test_start_up_at_once_is_zero():
    assert measure.startup_cycles([settling([], 0.9), settling([0.905], 0.9)]) == 0


def test_start_up_needs_enough_samples():
    with pytest.raises(MeasureError):
        measure.startup_cycles([[0.9] * 10])


# Waveform file

def test_waveform_file_is_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) i(v1)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    waves = measure.read_waveforms(path, ["v(a)", "i(v1)"])
    assert list(waves["v(a)"]) == [1, 3, 5]


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1 x\n 2 3\n", " time v(b)\n 0 1\n 1 2\n 2 3\n",
                                  " time v(a)\n 0 1\n 2 2\n 1 3\n", " time v(a)\n 0 1\n 1 nan\n 2 3\n"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_waveforms(path, ["v(a)"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_waveforms(tmp_path / "none.txt", ["v(a)"])


# Clock edges

def test_edges_find_rising_and_falling_crossings():
    time = np.arange(0, 10.0, 1.0)
    wave = np.array([0, 0, 2, 2, 2, 0, 0, 2, 2, 0], dtype=float)
    assert measure.edges(time, wave, 1.0) == pytest.approx([1.5, 6.5])
    assert measure.edges(time, wave, 1.0, rising=False) == pytest.approx([4.5, 8.5])


def test_a_flat_clock_has_no_edge():
    with pytest.raises(MeasureError):
        measure.edges(np.arange(5.0), np.zeros(5), 0.9)


# DAC against CODE

def sel_lines(units, high=1.8, low=0.0):
    """SEL levels of one cycle with the given lines high."""
    return [high if line in units else low for line in range(8)]


def test_dac_mismatch_counts_cycles_whose_units_differ():
    # Cycles with 3, 5 and 0 units high against codes 3, 4 and 0: only the second disagrees.
    cycles = [sel_lines({0, 1, 2}, 1.7, 0.1), sel_lines({7, 0, 1, 2, 3}, 1.7, 0.1), sel_lines(set(), 1.7, 0.1)]
    levels = np.array(cycles).T
    assert measure.dac_code_mismatches(levels, [3, 4, 0], 1.8) == 1
    assert measure.dac_code_mismatches(levels, [3, 5, 0], 1.8) == 0
    assert measure.dac_code_mismatches(levels, [5, 3, 8], 1.8) == 3


def test_dac_mismatch_splits_levels_at_half_the_supply():
    # 1.5 V is high and 0.3 V low on a 1.8 V supply.
    levels = np.array([sel_lines({0, 1}, 1.5, 0.3)]).T
    assert measure.dac_code_mismatches(levels, [2], 1.8) == 0
    assert measure.dac_code_mismatches(levels, [0], 1.8) == 1
    assert measure.dac_code_mismatches(levels, [8], 1.8) == 1


@pytest.mark.parametrize("levels, codes", [
    (np.array([sel_lines({0}, 0.9)]).T, [1]),
    (np.array([sel_lines({0})] * 2).T, [1]),
    (np.zeros((8, 0)), []),
    (np.zeros((7, 2)), [0, 0]),
    (np.array([sel_lines({0}, math.nan)]).T, [1]),
])
def test_dac_mismatch_refuses_garbled_levels(levels, codes):
    with pytest.raises(MeasureError):
        measure.dac_code_mismatches(levels, codes, 1.8)


# Quantizer

LADDER = 0.4 + 0.125 * (np.arange(8) + 0.5)


def test_thresholds_pair_each_tap_with_its_mirror():
    taps = np.array([LADDER, LADDER + 0.01 * np.arange(8)]).T
    thresholds = measure.quantizer_thresholds(taps)
    assert thresholds.shape == (8, 2)
    assert thresholds[:, 0] == pytest.approx(0.125 * (2 * np.arange(8) - 7))
    assert thresholds[7, 1] == pytest.approx(0.875 + 0.07)
    assert thresholds[0, 1] == pytest.approx(-0.875 - 0.07)
    assert thresholds[4, 1] == pytest.approx(0.125 + 0.01)


def test_thresholds_refuse_a_missing_tap():
    with pytest.raises(MeasureError):
        measure.quantizer_thresholds(np.ones((7, 3)))
    with pytest.raises(MeasureError):
        measure.quantizer_thresholds(np.ones((8, 0)))


def test_codes_count_thresholds_below_s():
    thresholds = np.repeat(measure.quantizer_thresholds(LADDER[:, None]), 6, axis=1)
    codes = measure.quantizer_codes([-1.0, 0.0, 0.4, 0.13, -0.4, 1.0], thresholds)
    assert list(codes) == [0, 4, 6, 5, 2, 8]


def test_codes_follow_each_cycle_threshold():
    thresholds = np.array([0.125 * (2 * np.arange(8) - 7), 0.25 * (2 * np.arange(8) - 7)]).T
    assert list(measure.quantizer_codes([0.5, 0.5], thresholds)) == [6, 5]


def test_codes_refuse_unequal_lengths():
    with pytest.raises(MeasureError):
        measure.quantizer_codes([0.1, 0.2], np.zeros((8, 3)))
    with pytest.raises(MeasureError):
        measure.quantizer_codes([], np.zeros((8, 0)))


def test_misses_allow_one_step():
    assert measure.quantizer_misses([4, 4, 4, 4, 0], [4, 5, 6, 2, 8]) == 3
    assert measure.quantizer_misses([4, 3], [3, 4]) == 0


def test_misses_refuse_unequal_or_empty_input():
    with pytest.raises(MeasureError):
        measure.quantizer_misses([4, 4], [4])
    with pytest.raises(MeasureError):
        measure.quantizer_misses([], [])


# Common mode of S

def s_pair(offsets_mv, vcm=0.9, diff=0.3):
    """S at each strobe with the given common-mode offsets and a differential signal."""
    offsets = np.array(offsets_mv) * 1e-3
    return vcm + diff / 2 + offsets, vcm - diff / 2 + offsets


@pytest.mark.parametrize("offsets", [[50, 40, 5, -8, 3], [50, 40, -8, 5, 3], [50, 40, 3, 8, -5]])
def test_s_offset_is_the_worst_after_the_first_strobes(offsets):
    sp, sn = s_pair(offsets)
    assert measure.common_mode_offset_mv(sp, sn, 0.9) == pytest.approx(8.0, abs=1e-6)
    assert measure.common_mode_offset_mv(sp, sn, 0.9, first=0) == pytest.approx(50.0, abs=1e-6)


def test_s_offset_is_taken_from_vcm():
    sp, sn = s_pair([0, 0, -20, -20], vcm=0.85)
    assert measure.common_mode_offset_mv(sp, sn, 0.9) == pytest.approx(70.0, abs=1e-6)


def test_s_offset_refuses_short_or_unequal_input():
    sp, sn = s_pair([1, 2, 3])
    with pytest.raises(MeasureError):
        measure.common_mode_offset_mv(sp[:2], sn[:2], 0.9)
    with pytest.raises(MeasureError):
        measure.common_mode_offset_mv(sp, sn[:2], 0.9)
    with pytest.raises(MeasureError):
        measure.common_mode_offset_mv(sp, [0.9, math.nan, 0.9], 0.9)


# Reset recovery

def test_recovery_counts_to_the_last_cycle_outside():
    assert measure.recovery_cycles([0.9, 0.5, 0.3, 0.1, -0.2, 0.1, 0.0, 0.1], 0.25) == 3
    assert measure.recovery_cycles([0.1, 0.2, -0.3, 0.1, -0.26, 0.1, 0.0, 0.1], 0.25) == 5
    assert measure.recovery_cycles([0.1, 0.2, 0.1], 0.25) == 0


def test_recovery_scales_with_the_step():
    x1 = [0.4, 0.3, 0.2, 0.1, 0.05, 0.0]
    assert measure.recovery_cycles(x1, 0.25) == 2
    assert measure.recovery_cycles(x1, 0.125) == 3
    assert measure.recovery_cycles(x1, 0.5) == 0


def test_recovery_that_never_holds_is_nan():
    assert math.isnan(measure.recovery_cycles([0.1, 0.1, 0.3], 0.25))
    assert math.isnan(measure.recovery_cycles([0.1, 0.1, -0.3], 0.25))


def test_recovery_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.recovery_cycles([], 0.25)
    with pytest.raises(MeasureError):
        measure.recovery_cycles([0.1, math.nan], 0.25)
    with pytest.raises(MeasureError):
        measure.recovery_cycles([0.1, 0.1], 0)


# Re-issued bits

def test_reissued_bits_are_counted(tmp_path):
    path = tmp_path / "dwa_reissue.txt"
    path.write_text("time_ns bit level\n201.250 SEL0 0\n207.250 SEL0 0\n982.499 CODE3 1\n990.0 sel3 1\n")
    assert measure.reissued_bits(path) == 4
    path.write_text("time_ns bit level\n")
    assert measure.reissued_bits(path) == 0


@pytest.mark.parametrize("text", ["", "201.250 SEL0 0\n", "time_ns bit level\n201.250 SEL8 0\n",
                                  "time_ns bit level\n201.250 SEL0 x\n", "time_ns bit level\n201.250 SEL0\n",
                                  "time_ns bit level\n201.250 CODE1 2\n", "time_ns bit level\n207.0 SEL1 1\n201.0 SEL1 1\n",
                                  "time_ns bit level\n201.250 SEL0 1 extra\n"])
def test_garbled_reissue_list_fails(tmp_path, text):
    path = tmp_path / "dwa_reissue.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.reissued_bits(path)


def test_missing_reissue_list_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.reissued_bits(tmp_path / "dwa_reissue.txt")


# DWA sequence

def dwa_levels(windows, high=1.8):
    levels = np.zeros((8, len(windows)))
    for cycle, units in enumerate(windows):
        for unit in units:
            levels[unit, cycle] = high
    return levels


def test_dwa_sequence_follows_the_pointer_and_wraps():
    codes = [3, 4, 2, 7, 0, 8]
    windows = [[0, 1, 2], [3, 4, 5, 6], [7, 0], [1, 2, 3, 4, 5, 6, 7], [], list(range(8))]
    assert measure.dwa_sequence_errors(dwa_levels(windows), np.array(codes), 1.8) == 0


def test_dwa_sequence_counts_a_window_that_starts_in_the_wrong_place():
    codes = [3, 4, 2, 1]
    right = [[0, 1, 2], [3, 4, 5, 6], [7, 0], [1]]
    shifted = [[0, 1, 2], [4, 5, 6, 7], [7, 0], [1]]
    thermometer = [[0, 1, 2], [0, 1, 2, 3], [0, 1], [0]]
    assert measure.dwa_sequence_errors(dwa_levels(right), np.array(codes), 1.8) == 0
    assert measure.dwa_sequence_errors(dwa_levels(shifted), np.array(codes), 1.8) == 1
    assert measure.dwa_sequence_errors(dwa_levels(thermometer), np.array(codes), 1.8) == 3


def test_dwa_sequence_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.dwa_sequence_errors(np.zeros((7, 3)), np.array([0, 0, 0]), 1.8)
    with pytest.raises(measure.MeasureError):
        measure.dwa_sequence_errors(np.zeros((8, 3)), np.array([0, 0]), 1.8)
    with pytest.raises(measure.MeasureError):
        measure.dwa_sequence_errors(np.full((8, 1), 0.9), np.array([0]), 1.8)
    with pytest.raises(measure.MeasureError):
        measure.dwa_sequence_errors(np.zeros((8, 1)), np.array([9]), 1.8)


# Chopper state in the modulator

def test_chopper_misses_none_when_ch_alternates():
    ch = np.array([1.8, 0.0, 1.8, 0.0, 1.8])
    assert measure.chopper_misses(ch, 1.8 - ch, 1.8) == 0


@pytest.mark.parametrize("ch", [[1.8, 0.0, 0.0, 1.8], [0.0, 1.8, 1.8, 0.0]])
def test_chopper_misses_counts_a_repeated_state_in_either_level(ch):
    ch = np.array(ch)
    assert measure.chopper_misses(ch, 1.8 - ch, 1.8) == 1


def test_chopper_misses_counts_agreeing_and_undecided_levels():
    ch = np.array([1.8, 0.0, 1.8, 0.0, 1.8])
    chb = np.array([0.0, 1.8, 1.8, 0.9, 0.0])
    assert measure.chopper_misses(ch, chb, 1.8) == 2


@pytest.mark.parametrize("ch, chb", [([1.8, 0.0], [0.0]), ([1.8], [0.0]), ([1.8, np.nan], [0.0, 1.8])])
def test_chopper_misses_refuses_short_or_garbled_levels(ch, chb):
    with pytest.raises(measure.MeasureError):
        measure.chopper_misses(np.array(ch), np.array(chb), 1.8)
