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
    (lambda data: data["int1"].pop("chopped_offset_v"), "int1.chopped_offset_v"),
    (lambda data: data["int1"].pop("summing_cap_f"), "int1.summing_cap_f"),
    (lambda data: data["int1"].pop("chopped_noise_v2"), "int1.chopped_noise_v2"),
    (lambda data: data["int1"].update(chopped_offset_v="1e-3"), "int1.chopped_offset_v"),
    (lambda data: data["int1"].update(summing_cap_f=-3e-13), "int1.summing_cap_f"),
    (lambda data: data["int1"].update(chopped_noise_v2=float("nan")), "int1.chopped_noise_v2"),
    (lambda data: data.update(supply={"coefficient": 1e-3}), "supply.u_v"),
    (lambda data: data["supply"]["coefficient"].pop(), "supply.coefficient"),
    (lambda data: data["supply"].update(coefficient=1e-3), "supply.coefficient"),
    (lambda data: data["supply"]["u_v"].reverse(), "supply.u_v"),
    (lambda data: data["supply"].update(u_v=[-0.5, -0.25, 0.0, 0.25, 0.5]), "supply.u_v"),
    (lambda data: data["supply"].update(u_v=[-0.71, 0.0, 0.71], coefficient=[0.0] * 3), "supply.u_v"),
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


# Chopper

def chopped(ratio=0.9, summing_cap=0.3e-12, offset=2e-3, noise=0.0):
    """The ideal set with C1/Ci1 = ratio, Ci1 = 1 pF, Cp and a chopped offset and noise."""
    ideal = params.ideal()
    return with_int1(ideal, dac_unit_gain=np.full(8, ratio / 8), c1_f=ratio * 1e-12, summing_cap_f=summing_cap,
                     chopped_offset_v=offset, chopped_noise_v2=noise)


@pytest.mark.parametrize("first", [1, -1])
def test_chopped_offset_steps_x1_by_the_summing_node_equation(first):
    # With C1/Ci1 = 0.9 and Cp/Ci1 = 0.3, the step is (2 + 0.9 + 0.6) Vc = 3.5 Vc
    case = chopped()
    step = 3.5 * 2e-3
    codes, x1, _ = modulator.simulate(case, np.zeros(2 ** 14), effects=("chopped_offset", "dac_mismatch"), states=True,
                                      chop_first=first)

    # The code holds at 4 for the first cycles, so x1 moves by the chopped offset alone
    assert list(codes[:4]) == [4] * 4
    assert x1[0] == pytest.approx(first * 2.2 * 2e-3, rel=1e-9)
    assert x1[1] - x1[0] == pytest.approx(-first * step, rel=1e-9)
    assert x1[2] - x1[1] == pytest.approx(first * step, rel=1e-9)

    print(f"model: CH first {first:+d}, x1 steps by {1e3 * (x1[1] - x1[0]):+.3f} mV against {-first * 1e3 * step:+.3f} mV")


def test_chopped_offset_tone_at_x1_in_the_running_loop():
    # In the loop x1 = (1 - 1/z)(D - E) with C1/Ci1 = 1, so at fs/2 the tone at x1 is twice the step,
    # 2 x (2 + 1 + 0.6) Vc, in phase with CH whichever state comes first
    case = chopped()
    u, _ = spectrum.sine(case, 1e3, -3, POINTS)
    expected = 2 * 3.6 * 2e-3
    for first in (1, -1):
        _, x1, _ = modulator.simulate(case, u, effects=("chopped_offset",), states=True, chop_first=first)
        tone = float(np.mean(x1 * modulator.chop_signs(POINTS, first)))
        print(f"model: CH first {first:+d}, fs/2 tone at x1 {1e3 * tone:+.3f} mV against {1e3 * expected:.3f} mV")
        assert tone == pytest.approx(expected, rel=0.1)


def test_chopped_offset_step_follows_the_loop_ratio():
    # Cp = 0 and C1 = Ci1 leave a step of 3 Vc, which tells a dropped 2Cp/Ci1 term from a kept one
    case = chopped(ratio=1.0, summing_cap=0.0, offset=-1e-3)
    _, x1, _ = modulator.simulate(case, np.zeros(8), effects=("chopped_offset",), states=True)
    assert x1[1] - x1[0] == pytest.approx(3e-3, rel=1e-9)

    # Without the DAC mismatch effect C1/Ci1 is 1, while Cp/Ci1 stays 0.3 pF over Ci1 = 1 pF
    _, x1, _ = modulator.simulate(chopped(), np.zeros(8), effects=("chopped_offset",), states=True)
    assert x1[1] - x1[0] == pytest.approx(-3.6 * 2e-3, rel=1e-9)


def test_sndr_does_not_depend_on_the_first_chopper_state():
    noisy = params.load(CASES / "noisy.json")
    u, signal_bin = spectrum.sine(noisy, 1e3, -3, POINTS)
    figures = [spectrum.sndr_db(modulator.simulate(noisy, u, chop_first=first), signal_bin, noisy) for first in (1, -1)]
    print(f"model: SNDR {figures[0]:.2f} dB with CH high first, {figures[1]:.2f} dB with CH low first")
    assert abs(figures[0] - figures[1]) <= 0.3


def test_chopped_noise_gives_its_inband_power():
    case = chopped(offset=0.0, noise=1e-10)
    points = 2 ** 18
    u, signal_bin = spectrum.sine(case, 1e3, -3, points)
    _, quiet = inband(case, u, signal_bin, effects=())
    _, noisy = inband(case, u, signal_bin, effects=("chopped_noise",))
    ratio_db = 10 * math.log10((noisy - quiet) / 1e-10)
    print(f"model: chopped noise in band {noisy - quiet:.3e} V^2 against 1e-10 V^2 ({ratio_db:+.2f} dB)")
    assert abs(ratio_db) <= 1


# Supply

def test_supply_coefficient_that_varies_with_u_modulates_the_gain():
    ideal = params.ideal()
    u, signal_bin = spectrum.sine(ideal, 1e3, -3, POINTS)
    supply_bin = spectrum.tone_bin(3.7e3, POINTS, ideal.clock_hz)
    disturbance = 0.010 * np.sin(2 * np.pi * supply_bin * np.arange(POINTS) / POINTS)
    inputs = np.linspace(-0.71, 0.71, 5)
    amplitude = 10 ** (-3 / 20)

    # A 10 mV tone at 3.7 kHz with a coefficient of 1e-3 + 0.05 u puts sidebands of 0.05 A (10 mV) / 2
    # at 1 kHz - 3.7 kHz and 1 kHz + 3.7 kHz
    sidebands = {}
    for name, slope in (("flat", 0.0), ("sloped", 0.05)):
        coupled = dataclasses.replace(ideal, supply=params.Supply(inputs, 1e-3 + slope * inputs))
        codes = modulator.simulate(coupled, u, effects=("supply",), supply=disturbance)
        power = spectrum.power_spectrum(spectrum.volts(codes, ideal.reference_v))
        sidebands[name] = [math.sqrt(2 * spectrum.tone_power(power, abs(signal_bin + side * supply_bin))) for side in (-1, 1)]
        print(f"model: {name} coefficient, sidebands {sidebands[name][0]:.3e} and {sidebands[name][1]:.3e} V")
    expected = 0.05 * amplitude * 0.010 / 2
    assert sidebands["sloped"] == pytest.approx([expected, expected], rel=0.1)
    assert max(sidebands["flat"]) < 0.01 * expected


def test_supply_coefficient_is_interpolated_at_each_input():
    inputs = np.array([-0.71, -0.3, 0.0, 0.4, 0.71])
    coupled = dataclasses.replace(params.ideal(), supply=params.Supply(inputs, np.array([3.0, 2.0, 1.0, 5.0, 7.0])))
    found = modulator.supply_coefficient(coupled, np.array([-0.15, 0.2, 0.9, -1.0]))
    assert found == pytest.approx([1.5, 3.0, 7.0, 3.0])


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


def flat_supply(coefficient):
    inputs = np.linspace(-0.71, 0.71, 5)
    return params.Supply(inputs, np.full(5, coefficient))


@pytest.mark.parametrize("coefficient, expected", [(1e-3, 60.0), (-3e-4, 70.46)])
def test_psrr_reads_back_the_supply_coefficient(coefficient, expected):
    coupled = dataclasses.replace(params.ideal(), supply=flat_supply(coefficient))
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
    assert any(line.lstrip().startswith("OTA1 unchopped noise (.noise estimate)") for line in budget.table(result))


def test_budget_has_a_line_for_each_chopper_effect():
    case = chopped(offset=3e-3, noise=1e-10)
    result = budget.budget(case, points=POINTS, effects=("chopped_offset", "chopped_noise"))
    lines = budget.table(result)
    shares = dict(result["rows"])
    print("\n".join(lines))
    assert any(line.lstrip().startswith("OTA1 chopped offset (fs/2)") for line in lines)
    assert any(line.lstrip().startswith("OTA1 chopped noise (.noise estimate)") for line in lines)
    assert shares["chopped_noise"] == pytest.approx(1e-10, rel=0.3)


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
