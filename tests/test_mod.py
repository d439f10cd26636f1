"""Tests of the modulator bench's reading of its waveforms."""

import numpy as np
import pytest

import measure
import mod

CORNER = {"name": "tt_1v8_27", "vdd": "1.8", "vddd": "1.8", "vrefp": "1.4", "vrefn": "0.4", "vcm": "0.9"}
START = 5e-6


def waves(folder, code_of_cycle, supply_current=-1e-4, common_mode=0.9):
    """A waveform file like the bench's, with codes, phases and one supply current of known value."""
    cycles = mod.DISCARD + mod.COUNT
    time = np.arange(0, START + (cycles + 1) * mod.PERIOD, 2e-9)
    phase = np.where(time >= START, ((time - START) / mod.PERIOD) % 1, 0.0)
    cycle = np.where(time >= START, np.floor((time - START) / mod.PERIOD), -1).astype(int)
    code = np.array([code_of_cycle(n) if n >= 0 else 0 for n in cycle])
    columns = {name: np.zeros_like(time) for name in mod.WAVES}
    columns["v(vdda)"] = np.full_like(time, 1.8)
    columns["i(vvdda)"] = np.full_like(time, supply_current)
    for bit, name in zip((8, 4, 2, 1), mod.CODE_BITS):
        columns[f"v({name})"] = np.where(code & bit, 1.8, 0.0)
    for name in ("x1p", "x1n", "x2p", "x2n"):
        columns[f"v(xdut.{name})"] = np.full_like(time, common_mode)
    columns["v(xdut.p1a)"] = np.where((time >= START) & (phase < 0.47), 1.8, 0.0)
    columns["v(xdut.p2a)"] = np.where((time >= START) & (phase > 0.5) & (phase < 0.97), 1.8, 0.0)
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(folder / "waves.txt", table, header=" ".join(["time"] + names), comments="")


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
    monkeypatch.setattr(mod, "run", lambda corner, vin_fs, folder: START)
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
