#!/usr/bin/env python3
"""gm/ID tables of the kit's 1.8 V transistors."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}

CORNERS = {
    "tt_27": ("tt", 27),
    "ss_m40": ("ss", -40),
    "ff_105": ("ff", 105),
}

WIDTH = 4.0
SUPPLY = 1.8
VDS = 0.6
QUANTITIES = ("id", "gm", "gds", "cgg", "vth")


def instance(index, device, length):
    """One transistor at |VDS| = 0.6 V. PMOS sources sit at the supply, gates at supply minus vgs."""
    polarity, _ = DEVICES[device]
    area = WIDTH * 0.29
    geometry = f"w={WIDTH} l={length} ad={area:.3f} as={area:.3f} pd={2 * WIDTH + 0.58:.2f} ps={2 * WIDTH + 0.58:.2f}"
    if polarity == "n":
        return f"xm{index} d{index} gn 0 0 sky130_fd_pr__{device} {geometry}\nvd{index} d{index} 0 {VDS}"
    return f"xm{index} d{index} gp sup sup sky130_fd_pr__{device} {geometry}\nvd{index} d{index} 0 {SUPPLY - VDS}"


def deck(process, temp, devices, output):
    lines = [f"* gm/ID sweep {process} {temp}C", f".lib {KIT} {process}", f".temp {temp}",
             f"vsup sup 0 {SUPPLY}", "vgs gn 0 0", f"egp gp 0 vol='{SUPPLY} - v(gn)'"]
    saves, columns = [], []
    for index, (device, length) in enumerate(devices):
        lines.append(instance(index, device, length))
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        for quantity in QUANTITIES:
            saves.append(f"{inner}[{quantity}]")
            columns.append((device, length, quantity))
    lines += [".control", "save " + " ".join(saves), "dc vgs 0 1.8 0.01",
              f"wrdata {output} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


def sweep(corner, folder):
    process, temp = CORNERS[corner]
    devices = [(device, length) for device, (_, lengths) in DEVICES.items() for length in lengths]
    with tempfile.TemporaryDirectory() as work:
        raw = Path(work) / "sweep.txt"
        text, columns = deck(process, temp, devices, raw)
        (Path(work) / "sweep.sp").write_text(text)
        (Path(work) / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset wr_singlescale\n")
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True, timeout=600)
        if done.returncode != 0 or not raw.exists() or "rror" in done.stdout:
            sys.exit(f"gmid: ngspice failed at {corner}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
        rows = [line.split() for line in raw.read_text().splitlines() if line.strip()]
    if len(rows) < 100 or any(len(row) != len(columns) + 1 for row in rows):
        sys.exit(f"gmid: the sweep at {corner} gave {len(rows)} rows of unexpected width")
    for device, length in devices:
        path = folder / f"{device}_l{length:g}_{corner}.csv"
        picks = [index for index, column in enumerate(columns) if column[:2] == (device, length)]
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["vgs", *(f"{quantity}_per_um" if quantity in ("id", "gm", "gds", "cgg") else quantity
                                      for quantity in QUANTITIES)])
            for row in rows:
                values = [float(row[0])] + [float(row[1 + index]) for index in picks]
                scaled = [value / WIDTH if quantity in ("id", "gm", "gds", "cgg") else value
                          for value, quantity in zip(values[1:], QUANTITIES)]
                writer.writerow([f"{values[0]:.3f}", *(f"{abs(value):.6e}" for value in scaled)])
        print(f"gmid: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in args.corner or list(CORNERS):
        print(f"gmid: sweeping {corner}", flush=True)
        sweep(corner, folder)


if __name__ == "__main__":
    main()
