"""Tests of the behavioural model."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

import measure
from model import budget, modulator, params, spectrum
from model import run as model_run
from model.params import ParamsError

CASES = Path(__file__).resolve().parent / "cases"
POINTS = 2 ** 16


def with_int1(base, **changes):
    return dataclasses.replace(base, int1=dataclasses.replace(base.int1, **changes))


def inband(parameters, u, signal_bin, **options):
    codes = modulator.simulate(parameters, u, **options)
    power = spectrum.power_spectrum(spectrum.volts(codes, parameters.reference_v))
    return power, spectrum.inband_error(power, len(u), parameters.clock_hz, tones=(signal_bin,))


# Parameter files

def test_committed_ideal_file_is_the_ideal_set():
    loaded = params.load(CASES / "ideal.json")
    assert json.loads((CASES / "ideal.json").read_text()) == params.ideal_data()
    assert loaded.int1.c1_f == params.ideal().int1.c1_f


def test_realistic_case_loads():
    loaded = params.load(CASES / "noisy.json")
    assert loaded.int1.c1_f == pytest.approx(0.855e-12)
    assert loaded.quantizer.thresholds_v.shape == (8,)


def garble(tmp_path, change):
    data = params.ideal_data()
    change(data)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, key", [
    (lambda data: data["int1"].pop("c1_f"), "int1.c1_f"),
    (lambda data: data.pop("supply"), "supply"),
    (lambda data: data["int1"].update(dc_gain=float("nan")), "int1.dc_gain"),
    (lambda data: data["int2"]["transfer"]["vout_v"].__setitem__(1, float("nan")), "int2.transfer.vout_v"),
    (lambda data: data["int1"]["dac_unit_gain"].pop(), "int1.dac_unit_gain"),
    (lambda data: data["quantizer"]["thresholds_v"].append(1.0), "quantizer.thresholds_v"),
    (lambda data: data["int1"]["input_gain"]["step_v"].pop(), "int1.input_gain.step_v"),
    (lambda data: data.update(temperature_c="27"), "temperature_c"),
    (lambda data: data["summer"].update(gain=True), "summer.gain"),
    (lambda data: data["int1"].update(transfer=[0.0, 1.0]), "int1.transfer"),
    (lambda data: data["quantizer"]["thresholds_v"].reverse(), "quantizer.thresholds_v"),
])
def test_garbled_file_fails_naming_the_key(tmp_path, change, key):
    path = garble(tmp_path, change)
    with pytest.raises(ParamsError, match=key.replace(".", r"\.")):
        params.load(path)


def test_file_that_is_not_json_fails(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text('{"corner": "tt_1v8_27", "sample": ')
    with pytest.raises(ParamsError, match="not JSON"):
        params.load(path)
    with pytest.raises(ParamsError, match="no parameter file"):
        params.load(tmp_path / "absent.json")


# Ideal loop

def test_ideal_loop_gives_textbook_sqnr():
    # SQNR = 6.02 N + 1.76 - 10 log10(pi^4 / 5) + 50 log10(OSR) for a full-scale sine and L = 2, with N = 3
    # because the 9 levels span 8 steps of 0.25 V over +-1 V. At OSR 128 that is 18.06 + 1.76 - 12.90 + 105.36
    # = 112.28 dB, and a -3 dBFS tone has 3.0 dB less signal against the same noise, so 109.28 dB.
    expected = 6.02 * 3 + 1.76 - 10 * math.log10(math.pi ** 4 / 5) + 50 * math.log10(128) - 3.0
    ideal = params.ideal()
    u, signal_bin = spectrum.sine(ideal, 1e3, -3, POINTS)
    figure = spectrum.sndr_db(modulator.simulate(ideal, u, effects=()), signal_bin, ideal)
    print(f"model: ideal SQNR {figure:.2f} dB against {expected:.2f} dB")
    assert expected == pytest.approx(109.28, abs=0.01)
    assert abs(figure - expected) <= 3


def test_ideal_states_stay_within_one_step():
    ideal = params.ideal()
    u, _ = spectrum.sine(ideal, 1e3, -3, POINTS)
    _, x1, x2 = modulator.simulate(ideal, u, effects=(), states=True)
    print(f"model: largest |x1| {np.max(np.abs(x1)):.4f} V, |x2| {np.max(np.abs(x2)):.4f} V")
    assert np.max(np.abs(x1)) <= 0.25 + 1e-9
    assert np.max(np.abs(x2)) <= 0.125 + 1e-9


def test_swapped_cf1_makes_the_loop_unstable():
    ideal = params.ideal()
    codes, x1, x2 = modulator.simulate(ideal, np.full(300, 0.1), effects=(), feedforward=(1.0, -1.0, 1.0), states=True)
    rails = np.mean((codes == 0) | (codes == 8))
    print(f"model: a1 = -1 gives |x2| up to {np.max(np.abs(x2)):.0f} V and {100 * rails:.0f} % of codes at the rails")
    assert np.max(np.abs(x2)) > 100
    assert rails > 0.9


# DC input

def test_dc_average_of_the_ideal_loop():
    codes = modulator.dc_codes(params.ideal(), -0.7, effects=())
    error = measure.dc_error_pct(codes, -0.7)
    print(f"model: ideal loop at -0.7 FS, DC error {error:.2e} %FS")
    assert error <= 0.02


def test_offset_moves_the_dc_average_by_itself():
    shifted = with_int1(params.ideal(), offset_v=0.002)
    average = measure.average_code(modulator.dc_codes(shifted, -0.7, effects=("offset",)))
    print(f"model: a 2 mV offset at -0.7 FS averages {average:.5f} FS")
    assert average == pytest.approx(-0.698, abs=2e-4)


# Integrators

def test_finite_gain_leaks_in_the_usual_form():
    # With Cs = Ci and a gain of 100, one cycle without drive keeps (1 + 1/A) / (1 + 2/A) of the output
    stage = modulator.Integrator(ratio=1.0, dc_gain=100.0)
    output, charge = stage.step(1.0, 1.0 * (1 + 1 / 100), 0.0)
    assert output == pytest.approx(1.0 * 1.01 / 1.02, rel=1e-12)

    # A steady drive settles the output at A times the drive, the DC gain of a lossy integrator
    output = charge = 0.0
    for _ in range(5000):
        output, charge = stage.step(output, charge, 1e-4)
    assert output == pytest.approx(100 * 1e-4, rel=1e-6)


def test_slewing_and_settling_cut_the_step():
    slewing = modulator.Integrator(ratio=1.0, slew_limit=0.2)
    assert slewing.step(0.0, 0.0, 0.5)[0] == pytest.approx(0.2)
    assert slewing.step(0.0, 0.0, -0.1)[0] == pytest.approx(-0.1)
    settling = modulator.Integrator(ratio=1.0, settle_error=0.01)
    assert settling.step(0.1, 0.1, 0.5)[0] == pytest.approx(0.1 + 0.99 * 0.5)


def test_swing_curve_saturates_the_output():
    vin = np.linspace(-0.01, 0.01, 41)
    curve = params.Transfer(vin, 0.8 * np.tanh(vin * 300 / 0.8))
    stage = modulator.Integrator(ratio=1.0, transfer=curve)
    assert stage.step(0.0, 0.0, 0.1)[0] == pytest.approx(0.1, abs=2e-3)
    assert stage.step(0.0, 0.0, 2.0)[0] == pytest.approx(0.8 * math.tanh(3 / 0.8), rel=1e-9)
    assert stage.step(0.0, 0.0, -2.0)[0] == pytest.approx(-0.8 * math.tanh(3 / 0.8), rel=1e-9)

    # Gain falls with level, so a large step falls further short than a small one
    small, large = stage.step(0.0, 0.0, 0.1)[0] / 0.1, stage.step(0.0, 0.0, 0.6)[0] / 0.6
    assert large < small - 1e-3 and small <= 1


# Noise

def test_ktc_alone_gives_its_analytic_inband_noise():
    ideal = params.ideal()
    points = 2 ** 18
    u, signal_bin = spectrum.sine(ideal, 1e3, -3, points)
    _, quiet = inband(ideal, u, signal_bin, effects=())
    _, noisy = inband(ideal, u, signal_bin, effects=("ktc",))

    # 4kT/C1 per sample over OSR 128, at 300.15 K and 1 pF
    expected = 4 * 1.380649e-23 * 300.15 / 1e-12 / 128
    ratio_db = 10 * math.log10((noisy - quiet) / expected)
    print(f"model: kT/C in band {noisy - quiet:.3e} V^2 against {expected:.3e} V^2 ({ratio_db:+.2f} dB)")
    assert modulator.ktc_inband(ideal) == pytest.approx(expected, rel=1e-9)
    assert abs(ratio_db) <= 1


# DAC mismatch

def test_dwa_moves_mismatch_harmonics_out_of_band():
    ideal = params.ideal()
    gains = np.full(8, 0.125)
    gains[3] *= 1.01
    mismatched = with_int1(ideal, dac_unit_gain=gains)
    u, signal_bin = spectrum.sine(ideal, 1e3, -3, POINTS)

    figures = {}
    for dwa in (False, True):
        power, _ = inband(mismatched, u, signal_bin, effects=("dac_mismatch",), dwa=dwa)
        harmonics = spectrum.harmonics(power, signal_bin, POINTS, ideal.clock_hz)
        figures[dwa] = 10 * math.log10(sum(harmonics.values()) / spectrum.tone_power(power, signal_bin))
    print(f"model: in-band harmonics 2 to 9 with unit 3 at +1 %: {figures[False]:.1f} dBc in thermometer order, "
          f"{figures[True]:.1f} dBc with DWA")

    # Unit 3 switches with the sign of the code about mid-scale, a 1.25 mV square wave whose harmonics
    # sit about 63 dB below the tone
    assert -68 <= figures[False] <= -58
    assert figures[False] - figures[True] >= 40


# Spectrum and figures

def test_spectrum_reads_a_tone_and_white_noise():
    ideal = params.ideal()
    points = 2 ** 16
    index = spectrum.tone_bin(1e3, points, ideal.clock_hz)
    rng = np.random.default_rng(3)
    signal = 0.5 * np.sin(2 * np.pi * index * np.arange(points) / points) + 1e-3 * rng.standard_normal(points)
    power = spectrum.power_spectrum(signal)
    assert index % 2 == 1 and abs(index - 1e3 * points / ideal.clock_hz) <= 1
    assert spectrum.tone_power(power, index) == pytest.approx(0.125, rel=1e-3)
    assert spectrum.inband_error(power, points, ideal.clock_hz, (index,)) == pytest.approx(1e-6 / 128, rel=0.2)


def test_spectrum_refuses_bad_codes():
    with pytest.raises(ValueError):
        spectrum.volts(np.array([4, 5, 9] * 10), 1.0)
    with pytest.raises(ValueError):
        spectrum.volts(np.array([[4, 5]] * 10), 1.0)


@pytest.mark.parametrize("coefficient, expected", [(1e-3, 60.0), (-3e-4, 70.46)])
def test_psrr_reads_back_the_supply_coefficient(coefficient, expected):
    coupled = dataclasses.replace(params.ideal(), supply=params.Supply(coefficient))
    figure = model_run.psrr_db(coupled, 1e3, -3, POINTS)
    print(f"model: supply coefficient {coefficient:g} reads back as {figure:.2f} dB")
    assert figure == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("ota1_noise, first", [(2e-10, "ota1_noise"), (3e-11, "ktc")])
def test_budget_ranks_the_largest_effect_first(ota1_noise, first):
    noisy = with_int1(params.ideal(), noise_v2=ota1_noise)
    result = budget.budget(noisy, points=POINTS, effects=("ktc", "ota1_noise", "offset"))
    names = [name for name, _ in result["rows"]]
    shares = dict(result["rows"])
    print(f"model: budget order {names}")
    assert names[0] == first
    assert shares["ota1_noise"] == pytest.approx(ota1_noise, rel=0.3)
    assert shares["ktc"] == pytest.approx(modulator.ktc_inband(noisy), rel=0.3)
    assert any(line.lstrip().startswith("OTA1 noise (.noise estimate)") for line in budget.table(result))


def test_unknown_effect_fails():
    with pytest.raises(ValueError, match="unknown effect"):
        modulator.simulate(params.ideal(), np.zeros(10), effects=("ktc", "kt/c"))


def test_command_prints_its_figures(capsys):
    assert model_run.main(["--params", str(CASES / "noisy.json"), "--points", str(POINTS), "--no-budget"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    print(f"model: command printed {figures}")
    assert 80 <= float(figures["sndr_db"]) <= 95
    assert float(figures["psrr_db"]) == pytest.approx(-20 * math.log10(3e-4), abs=0.3)


def test_command_refuses_a_garbled_file(tmp_path, capsys):
    path = garble(tmp_path, lambda data: data["int1"].pop("offset_v"))
    assert model_run.main(["--params", str(path), "--points", str(POINTS)]) != 0
    assert "int1.offset_v" in capsys.readouterr().err
