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
