import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import datasheet  # noqa: E402

SETTLING = "first-integrator settling error after amplifier turn-on, within its phase, for a full-scale DAC step, on the extracted integrator loaded by its next stages"
SNDR = "SNDR at -3 dBFS and 1 kHz in the 10 kHz band (model)"


def write_run(folder, name, table_rows, value_rows, verdict="OPEN"):
    spec = folder / name / "spec"
    spec.mkdir(parents=True)
    header = "| " + " | ".join(datasheet.HEADER) + " |\n|" + "---|" * len(datasheet.HEADER) + "\n"
    (spec / "table.md").write_text(header + "".join("| " + " | ".join(row) + " |\n" for row in table_rows))
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(",".join(row) + "\n" for row in value_rows))
    (folder / name / "report.json").write_text(json.dumps({"verdict": verdict}))


# Read a row's limit, worst, source and status
def test_results_known_row(tmp_path):
    write_run(tmp_path, "nemsd_int1",
              [[SETTLING, "at most 0.05", "0.0136", "%", "ss_1v7_m40", "0.001", "0.0136", "met extracted"]],
              [["settling", "ss_1v7_m40", "0.0136", "%", "extracted"], ["settling", "tt_1v8_27", "0.001", "%", "extracted"]],
              verdict="PASS")
    verdict, lines = datasheet.results("nemsd_int1", tmp_path)
    assert verdict == "PASS"
    line = next(line for line in lines if line.startswith("| settling |"))
    assert "| at most 0.05 | 0.0136 % | ss_1v7_m40 | extracted | met extracted |" in line


# Name the model as the source of a model figure, whatever the netlist column says
def test_source_names():
    assert datasheet.source("model.sndr_db", ["extracted"]) == "model"
    assert datasheet.source("dwa_flow.setup_slack_ns", []) == "logic"
    assert datasheet.source("mod.dc_error_pct", ["schematic", "extracted"]) == "extracted and schematic"
    assert datasheet.source("mod.dc_error_pct", ["extracted", "schematic"]) == "extracted and schematic"


# Print a row that the run does not have as such
def test_results_row_missing_from_run(tmp_path):
    write_run(tmp_path, "nemsd", [[SNDR, "at least 86", "90.1", "dB", "tt_1v8_27", "90.1", "95", "met"]],
              [["sndr", "tt_1v8_27", "90.1", "dB", "schematic"]])
    _, lines = datasheet.results("nemsd", tmp_path)
    assert any(line.startswith("| sndr |") and "| model |" in line for line in lines)
    assert any(line.startswith("| dc_error |") and "not in this run" in line for line in lines)


# Refuse a garbled table, a missing file and a value that is not a number
def test_garbled_inputs_fail(tmp_path):
    write_run(tmp_path, "nemsd", [], [])
    (tmp_path / "nemsd" / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n")
    with pytest.raises(datasheet.DatasheetError, match="table header"):
        datasheet.results("nemsd", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        datasheet.read_values(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nsndr,tt_1v8_27,high,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(bad)
    short = tmp_path / "short.md"
    short.write_text("| " + " | ".join(datasheet.HEADER) + " |\n|---|\n| only | two |\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_table(short)


# Plot the DC transfer from the mod logs, and refuse too few points
def test_transfer_points(tmp_path):
    mod = tmp_path / "nemsd" / "spec" / "mod"
    for index, (vin, mean) in enumerate([(-0.7, -0.6991), (0.0, 0.0007), (0.4, 0.4006)]):
        folder = mod / f"run{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"mod: simulating 160 cycles at tt_1v8_27, vin {vin:g} FS, reset held 0.25 cycles\n"
                                        f"mean_code_fs = {mean}\n")
    datasheet.transfer_plot(tmp_path, tmp_path / "transfer.png")
    assert (tmp_path / "transfer.png").stat().st_size > 1000
    (mod / "run2" / "run.log").write_text("mod: ngspice failed\n")
    with pytest.raises(datasheet.DatasheetError, match="2 mod runs"):
        datasheet.transfer_plot(tmp_path, tmp_path / "transfer.png")
