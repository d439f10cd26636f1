"""Tests of the modulator bench's reading of its waveforms."""

from pathlib import Path

import numpy as np
import pytest

import measure
import mod

CORNER = {"name": "tt_1v8_27", "vdd": "1.8", "vddd": "1.8", "vrefp": "1.4", "vrefn": "0.4", "vcm": "0.9"}
START = 5e-6
TAP_STEP = 0.0385


def reissues(folder, entries):
    """The wrapper's list of re-issued bits, one (time in ns, bit, level) a line."""
    lines = ["time_ns bit level", *(f"{time:.3f} {bit.upper()} {level}" for time, bit, level in entries)]
    (folder / mod.REISSUE_FILE).write_text("\n".join(lines) + "\n")


def thermometer(count):
    return [1 if bit < count else 0 for bit in range(8)]


def dwa(code_of_cycle):
    """The SEL levels of each cycle that DWA gives for the codes, from pointer 0 in cycle 0."""
    pointers = [0]
    for cycle in range(mod.DISCARD + mod.COUNT + 2):
        pointers.append((pointers[-1] + code_of_cycle(cycle)) % 8)

    def levels(cycle):
        return [1 if (unit - pointers[cycle]) % 8 < code_of_cycle(cycle) else 0 for unit in range(8)]
    return levels


def waves(folder, code_of_cycle, supply_current=-1e-4, common_mode=0.9, sel_of_cycle=None, s_of_cycle=None,
          s_common_mode=0.9, x1=0.05, summing=1e-3):
    """A waveform file like the bench's, with codes, SEL, S, phases and one supply current of known value."""
    cycles = mod.DISCARD + mod.COUNT
    time = np.arange(0, START + (cycles + 1) * mod.PERIOD, 2e-9)
    phase = np.where(time >= START, ((time - START) / mod.PERIOD) % 1, 0.0)
    cycle = np.where(time >= START, np.floor((time - START) / mod.PERIOD), -1).astype(int)
    code = np.array([code_of_cycle(n) if n >= 0 else 0 for n in cycle])
    sel_of_cycle = sel_of_cycle or dwa(code_of_cycle)
    s_of_cycle = s_of_cycle or (lambda n: (2 * code_of_cycle(n) - 8) * TAP_STEP)
    columns = {name: np.zeros_like(time) for name in mod.WAVES}
    columns["v(vdda)"] = np.full_like(time, 1.8)
    columns["i(vvdda)"] = np.full_like(time, supply_current)
    for bit, name in zip((8, 4, 2, 1), mod.CODE_BITS):
        columns[f"v({name})"] = np.where(code & bit, 1.8, 0.0)
    levels = np.array([sel_of_cycle(n) if n >= 0 else [0] * 8 for n in cycle])
    for bit, name in enumerate(mod.SEL_NODES):
        columns[name] = 1.8 * levels[:, bit]
    s_diff = np.array([s_of_cycle(n) if n >= 0 else 0.0 for n in cycle])
    columns["v(xdut.sp)"] = s_common_mode + s_diff / 2
    columns["v(xdut.sn)"] = s_common_mode - s_diff / 2
    for tap, name in enumerate(mod.TAP_NODES):
        columns[name] = np.full_like(time, 0.9 + (tap - 3.5) * TAP_STEP)
    for name in ("x1p", "x1n", "x2p", "x2n"):
        columns[f"v(xdut.{name})"] = np.full_like(time, common_mode)
    columns["v(xdut.x1p)"] = columns["v(xdut.x1p)"] + x1 / 2
    columns["v(xdut.x1n)"] = columns["v(xdut.x1n)"] - x1 / 2
    columns["v(xdut.xint1.sump)"] = np.full_like(time, 0.4 + summing / 2)
    columns["v(xdut.xint1.sumn)"] = np.full_like(time, 0.4 - summing / 2)
    running = time >= START
    columns["v(xdut.p1a)"] = np.where(running & (phase < 0.47), 1.8, 0.0)
    columns["v(xdut.strobe)"] = np.where(running & (phase > 0.48) & (phase < 0.57), 1.8, 0.0)
    columns["v(xdut.p2a)"] = np.where(running & (phase > 0.5) & (phase < 0.97), 1.8, 0.0)
    columns["v(xdut.p2d)"] = np.where(running & (phase > 0.57) & (phase < 0.98), 1.8, 0.0)
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(folder / "waves.txt", table, header=" ".join(["time"] + names), comments="")
    reissues(folder, [])
    (folder / "mod.log").write_text("ngspice log\n")


def figures(capsys, folder, vin_fs):
    mod.figures(CORNER, vin_fs, folder, START)
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_known_codes_power_and_common_mode(tmp_path, capsys):
    waves(tmp_path, lambda n: 1 if n % 2 else 2)
    found = figures(capsys, tmp_path, -0.625)
    assert found["mean_code_fs"] == pytest.approx(-0.625, abs=0.002)
    assert found["dc_error_pct"] == pytest.approx(0, abs=0.2)
    assert found["power_mw"] == pytest.approx(0.18, rel=0.01)
    assert found["startup_cycles"] == 0
    assert found["int1_cm_offset_mv"] == pytest.approx(0, abs=0.01)


def test_wrong_input_shows_as_error(tmp_path, capsys):
    waves(tmp_path, lambda n: 5 if n % 2 else 6)
    found = figures(capsys, tmp_path, -0.625)
    assert found["mean_code_fs"] == pytest.approx(0.375, abs=0.002)
    assert found["dc_error_pct"] == pytest.approx(100, abs=0.2)


def test_source_that_sinks_lowers_power(tmp_path, capsys):
    waves(tmp_path, lambda n: 1 if n % 2 else 2, supply_current=1e-4)
    assert figures(capsys, tmp_path, -0.625)["power_mw"] == pytest.approx(-0.18, rel=0.01)


def test_offset_common_mode_is_reported(tmp_path, capsys):
    waves(tmp_path, lambda n: 1 if n % 2 else 2, common_mode=0.88)
    assert figures(capsys, tmp_path, -0.625)["int2_cm_offset_mv"] == pytest.approx(-20, abs=0.01)


def test_stuck_code_fails(tmp_path):
    waves(tmp_path, lambda n: 4)
    with pytest.raises(measure.MeasureError):
        mod.figures(CORNER, 0.0, tmp_path, START)


def test_missing_or_cut_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        mod.figures(CORNER, 0.0, tmp_path, START)
    waves(tmp_path, lambda n: 1 if n % 2 else 2)
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    (tmp_path / "waves.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(measure.MeasureError):
        mod.figures(CORNER, 0.0, tmp_path, START)


def test_bench_exits_non_zero_without_waveforms(tmp_path, monkeypatch):
    for name, value in {"DIR": tmp_path, "CORNER": "tt_1v8_27", "HEADER": "h", "NETLIST": "n", "VDD": "1.8", "VDDD": "1.8",
                        "VREFP": "1.4", "VREFN": "0.4", "VCM": "0.9", "VIN_FS": "-0.7"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(mod, "run", lambda corner, vin_fs, folder, reset: START)
    with pytest.raises(SystemExit) as stop:
        mod.main()
    assert stop.value.code not in (0, None)


def test_deck_saves_every_waveform_that_is_read():
    text, start = mod.deck({**CORNER, "header": "header.spice", "netlist": "cells.spice"}, -0.7, mod.DISCARD + mod.COUNT)
    saved = next(line for line in text.splitlines() if line.startswith("save ")).split()[1:]
    written = next(line for line in text.splitlines() if line.startswith("wrdata ")).split()[2:]
    assert saved == written == mod.WAVES
    assert start == mod.RAMP
    assert "vmarks marks 0 pwl(" in text


def test_every_cycle_checked_figures_are_zero_on_a_clean_run(tmp_path, capsys):
    waves(tmp_path, lambda n: 1 if n % 2 else 2)
    found = figures(capsys, tmp_path, -0.625)
    assert found["dac_code_mismatches"] == 0
    assert found["quantizer_misses"] == 0
    assert found["reissued_bits"] == 0
    assert found["s_cm_offset_mv"] == pytest.approx(0, abs=0.01)
    assert found["recovery_cycles"] == 0
    assert found["int1_offset_mv"] == pytest.approx(1.0, abs=0.01)


def test_a_sel_line_that_disagrees_with_code_is_counted(tmp_path, capsys):
    def code(n):
        return 1 if n % 2 else 2
    right = dwa(code)

    def sel(n):
        levels = right(n)
        if n in (40, 41, 90):
            levels[levels.index(0)] = 1
        return levels
    waves(tmp_path, code, sel_of_cycle=sel)
    found = figures(capsys, tmp_path, -0.625)
    assert found["dac_code_mismatches"] == 3
    assert found["dwa_sequence_errors"] == 3


def test_a_thermometer_sel_is_a_dwa_sequence_error(tmp_path, capsys):
    waves(tmp_path, lambda n: 1 if n % 2 else 2, sel_of_cycle=lambda n: thermometer(1 if n % 2 else 2))
    found = figures(capsys, tmp_path, -0.625)
    assert found["dac_code_mismatches"] == 0
    assert found["dwa_sequence_errors"] > 100


def test_time_reversals_are_counted_and_other_errors_are_not(tmp_path, capsys):
    waves(tmp_path, lambda n: 1 if n % 2 else 2)
    line = "Error: time reversal (8.731728e-06->8.731718525e-06) in Icarus Shim VPI!"
    (tmp_path / "mod.log").write_text(f"{line}\nsomething else\n{line}\n")
    assert figures(capsys, tmp_path, -0.625)["cosim_time_reversals"] == 2
    assert mod.REVERSAL.match(line)
    assert not mod.REVERSAL.match("Error: unknown subckt nemsd_int1_core")


def test_a_code_far_from_what_s_gives_is_a_quantizer_miss(tmp_path, capsys):
    waves(tmp_path, lambda n: 1 if n % 2 else 2, s_of_cycle=lambda n: 6 * TAP_STEP if n in (1, 50, 51) else (2 * (1 if n % 2 else 2) - 8) * TAP_STEP)
    assert figures(capsys, tmp_path, -0.625)["quantizer_misses"] == 2


def test_common_mode_of_s_and_reissues_are_reported(tmp_path, capsys):
    waves(tmp_path, lambda n: 1 if n % 2 else 2, s_common_mode=0.93)
    reissues(tmp_path, [(2000.5, "sel3", 1), (2390.1, "code0", 0)])
    found = figures(capsys, tmp_path, -0.625)
    assert found["s_cm_offset_mv"] == pytest.approx(30, abs=0.01)
    assert found["reissued_bits"] == 2


def test_x1_outside_one_step_delays_recovery(tmp_path, capsys):
    waves(tmp_path, lambda n: 1 if n % 2 else 2, x1=0.3)
    assert np.isnan(figures(capsys, tmp_path, -0.625)["recovery_cycles"])


def test_missing_reissue_file_fails(tmp_path):
    waves(tmp_path, lambda n: 1 if n % 2 else 2)
    (tmp_path / mod.REISSUE_FILE).unlink()
    with pytest.raises(measure.MeasureError):
        mod.figures(CORNER, -0.625, tmp_path, START)


def test_reset_hold_lengthens_the_deck_and_moves_the_release():
    text, _ = mod.deck({**CORNER, "header": "h", "netlist": "n"}, 0.0, 16 + mod.DISCARD + mod.COUNT, 16)
    release = next(line for line in text.splitlines() if line.startswith("vvrst")).split()
    assert float(release[5]) == pytest.approx(mod.RAMP + 16 * mod.PERIOD)


# Compare the model at 0 FS, where the ideal loop holds code 4 throughout
def test_model_error_accepts_a_constant_model_code(tmp_path, monkeypatch, capsys):
    ideal = (Path(__file__).resolve().parent / "cases" / "ideal.json").read_text()

    def measure_ideal(folder, corner, supply=True):
        (Path(folder) / "params.json").write_text(ideal)

    monkeypatch.setattr(mod.model_params, "measure", measure_ideal)
    corner = dict(CORNER, header="h", netlist="n", temp="27")
    mod.model_error(corner, 0.0, tmp_path, 0.0012)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["model_mean_code_fs"]) == 0.0
    assert float(lines["model_error_pct"]) == pytest.approx(0.12, abs=1e-6)


# Refer the model's error to the transistors' code with its sign dropped
def test_model_error_is_the_distance_between_the_codes(tmp_path, monkeypatch, capsys):
    ideal = (Path(__file__).resolve().parent / "cases" / "ideal.json").read_text()
    monkeypatch.setattr(mod.model_params, "measure", lambda folder, corner, supply=True: (Path(folder) / "params.json").write_text(ideal))
    corner = dict(CORNER, header="h", netlist="n", temp="27")
    mod.model_error(corner, -0.7, tmp_path, -0.705)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert abs(float(lines["model_mean_code_fs"]) + 0.7) < 2e-4
    assert float(lines["model_error_pct"]) == pytest.approx(100 * abs(float(lines["model_mean_code_fs"]) + 0.705), abs=1e-4)
