#!/usr/bin/env python3
"""nemsd datasheet builder"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("nemsd", "nemsd_int1")
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

PINS = [
    ("VDDA", "supply", "analog supply, 1.7 to 1.9 V"),
    ("VDDD", "supply", "supply of the SEL and CODE buffers and the DWA logic, 1.7 to 1.9 V"),
    ("VSS", "supply", "ground"),
    ("VINP, VINN", "input", "0.4 to 1.4 V, ±1.0 V differential full scale"),
    ("VREFP, VREFN", "reference", "1.4 V and 0.4 V from the chip's reference"),
    ("VCM", "reference", "0.9 V"),
    ("IBIAS", "bias", "5 µA into the pin"),
    ("CLK", "input", "2.56 MHz, 50 % duty"),
    ("RST_N", "input", "active low; both integrators idle while it is low"),
    ("CODE[3:0]", "output", "0 to 8, held for one cycle from P2 rise"),
]

CONDITIONS = [
    ("Supply VDDA and VDDD", "1.7", "1.8", "1.9", "V"),
    ("Temperature", "−40", "27", "105", "°C"),
    ("Clock", "", "2.56", "", "MHz"),
    ("Signal band", "", "10", "", "kHz"),
    ("Oversampling ratio", "", "128", "", ""),
    ("Full scale, differential", "", "±1.0", "", "V"),
]


class DatasheetError(Exception):
    pass


def read_limits(config):
    """Every row of a configuration and its included files, by name."""
    rows = {}
    path = ROOT / config
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    for include in [included] if isinstance(included, str) else included:
        rows.update(read_limits(include))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_table(path):
    """Rows of signoff's spec/table.md, keyed by their description."""
    if not path.is_file():
        raise DatasheetError(f"no table {path}; run make check first")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != HEADER:
        raise DatasheetError(f"{path} does not start with the table header {' | '.join(HEADER)}")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(HEADER):
            raise DatasheetError(f"{path}: cannot read the line {line!r}")
        table[cells[0]] = dict(zip(HEADER, cells))
    return table


def read_values(path):
    """Every figure of signoff's spec/values.csv."""
    if not path.is_file():
        raise DatasheetError(f"no values {path}; run make check first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path} has the columns {reader.fieldnames}")
        values = []
        for line in reader:
            try:
                line["value"] = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: the value {line['value']!r} of {line['row']} is not a number") from None
            values.append(line)
    return values


def source(figure, netlists):
    """Where a figure comes from, as the specification names it."""
    if figure.startswith("model."):
        return "model"
    if figure.startswith(("dwa_sim.", "dwa_flow.")):
        return "logic"
    return " and ".join(sorted(set(netlists))) or "none"


def results(name, run):
    """Datasheet lines of one configuration's rows."""
    folder = run / name
    limits = read_limits(f"signoff/{name}.toml")
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    report = folder / "report.json"
    if not report.is_file():
        raise DatasheetError(f"no report {report}; run make check first")
    verdict = json.loads(report.read_text()).get("verdict")
    if verdict is None:
        raise DatasheetError(f"{report} has no verdict")

    lines = []
    for row_name, row in limits.items():
        found = table.get(row.get("about", ""))
        netlists = [value["netlist"] for value in values if value["row"] == row_name]
        stretch = " (stretch)" if row.get("stretch") else ""
        if found is None:
            lines.append(f"| {row_name}{stretch} | {row.get('about', '')} | | | | | not in this run |")
            continue
        lines.append(f"| {row_name}{stretch} | {row.get('about', '')} | {found['Limit']} | {found['Worst']} {found['Unit']}"
                     f" | {found['Where']} | {source(row['figure'], netlists)} | {found['Status']} |")
    return verdict, lines


def save(figure, out):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def spectrum_plot(run, out):
    """Model output spectrum at the corner and sample of the lowest SNDR."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = [v for v in read_values(run / "nemsd" / "spec" / "values.csv") if v["row"] == "sndr"]
    files = sorted((run / "nemsd" / "spec" / "model").glob("*/spectrum.npz"))
    if not values or not files:
        raise DatasheetError("the last run has no model SNDR or no model spectrum")
    worst = {}
    for path in files:
        data = np.load(path)
        worst[path] = float(data["sndr_db"])
    path = min(worst, key=worst.get)
    data = np.load(path)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(data["frequency_hz"][1:], data["power_dbfs"][1:], linewidth=0.6)
    axes.axvline(10e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"model output, {path.parent.name}, SNDR {worst[path]:.1f} dB")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out)
    return path.parent.name


def settling_plot(run, out):
    """x1 of the extracted first integrator in the settle bench, at the slow corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = run / "nemsd_int1" / "spec" / "settle" / "ss_1v7_m40" / "settle_wave.txt"
    if not path.is_file():
        raise DatasheetError(f"no settling waveform {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 4:
        raise DatasheetError(f"{path} does not hold time, x1, P2D and P2A")
    # Show the full-scale steps at the end of the run
    time, x1, p2d = data[:, 0], data[:, 1], data[:, 2]
    steps = time > time[-1] - 1.6e-6
    time, x1, p2d = time[steps], x1[steps], p2d[steps]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time * 1e6, x1, linewidth=0.8, label="x1 (V)")
    axes.plot(time * 1e6, p2d / max(float(np.max(p2d)), 1e-9) * 0.2 - 0.8, linewidth=0.5, label="P2D (scaled)")
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("V, differential")
    axes.set_title("extracted first integrator, full-scale DAC steps, ss_1v7_m40")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    save(figure, out)


MEAN = re.compile(r"^mean_code_fs = (\S+)$", re.MULTILINE)
SIMULATING = re.compile(r"^mod: simulating \d+ cycles at (\S+), vin (\S+) FS", re.MULTILINE)


def transfer_plot(run, out):
    """Averaged code of mod against its DC input."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = []
    for log in sorted((run / "nemsd" / "spec" / "mod").glob("*/run.log")):
        text = log.read_text(errors="replace")
        inputs = SIMULATING.search(text)
        means = MEAN.findall(text)
        if inputs and means and "sample" not in log.parent.name:
            points.append((float(inputs.group(2)), float(means[-1]), inputs.group(1)))
    if len(points) < 3:
        raise DatasheetError(f"the last run has {len(points)} mod runs with an averaged code; three or more are needed")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot([-1, 1], [-1, 1], color="grey", linewidth=0.6)
    for vin, mean, corner in points:
        axes.plot(vin, mean, "o", markersize=4, label=f"{corner} {vin:+.1f} FS: {100 * (mean - vin):+.3f} %FS")
    axes.set_xlabel("input (FS)")
    axes.set_ylabel("averaged code (FS)")
    axes.set_title("DC transfer of the modulator on transistors")
    axes.legend(fontsize=6)
    axes.grid(True, linewidth=0.3)
    save(figure, out)


def build(run, doc, commit):
    lines = ["<!-- Generated by tools/datasheet.py (make datasheet) from the last signoff run in build/signoff. Do not edit. -->", "",
             "# nemsd datasheet", "",
             "nemsd is a second-order, 9-level, feedforward switched-capacitor delta-sigma modulator for SKY130 with switched-opamp "
             "integrators. It converts a ±1.0 V differential input at 2.56 MS/s into a 9-level code, with data-weighted averaging of its "
             "eight DAC units, for a 10 kHz band at an oversampling ratio of 128.", "",
             "## Pins", "", "| Pin | Kind | Level or use |", "|---|---|---|"]
    lines += [f"| {pin} | {kind} | {use} |" for pin, kind, use in PINS]
    lines += ["", "## Operating conditions", "", "| Condition | Min | Typ | Max | Unit |", "|---|---|---|---|---|"]
    lines += [f"| {' | '.join(row)} |" for row in CONDITIONS]
    lines += ["", "## Performance", "",
              f"Every figure below comes from the `signoff run` of each configuration made by `make check` at commit {commit}. "
              "The source says whether a figure comes from the model, the schematic, the extracted layout or the logic's own bench and flow. "
              "Limits are those of the nemsd specification and the project's own rows. A stretch row gates nothing.", ""]
    for name in CONFIGS:
        verdict, rows = results(name, run)
        lines += [f"### `{name}` (verdict {verdict})", "",
                  "| Row | Description | Limit | Worst | Where | Source | Status |", "|---|---|---|---|---|---|---|"] + rows + [""]

    lines += ["## Plots", ""]
    corner = spectrum_plot(run, doc / "datasheet_spectrum.png")
    lines += [f"Model output spectrum at the lowest SNDR of the run ({corner}), Hann window.", "",
              "![model spectrum](datasheet_spectrum.png)", ""]
    settling_plot(run, doc / "datasheet_settling.png")
    lines += ["Settling of the extracted first integrator at ss_1v7_m40 (`settle` bench of `nemsd_int1`).", "",
              "![settling](datasheet_settling.png)", ""]
    transfer_plot(run, doc / "datasheet_transfer.png")
    lines += ["DC transfer of the whole modulator on transistors (`mod`, sinc² average of 128 cycles after 32).", "",
              "![DC transfer](datasheet_transfer.png)", ""]
    lines += ["Layout of the first integrator (`make layout-png`).", "", "![layout](nemsd_int1_layout.png)", ""]
    (doc / "datasheet.md").write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    commit_file = args.run / "commit.txt"
    if not commit_file.is_file():
        sys.exit(f"datasheet: no {commit_file}; run make check first")
    try:
        print(f"datasheet: reading {args.run}", flush=True)
        build(args.run, args.doc, commit_file.read_text().strip())
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    print(f"datasheet: wrote {args.doc / 'datasheet.md'}")


if __name__ == "__main__":
    main()
