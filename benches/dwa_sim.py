#!/usr/bin/env python3
# DWA logic bench in Icarus

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import dwa  # noqa: E402

CASES = ROOT / "tests" / "cases" / "dwa_therm.txt"
RTL = ROOT / "rtl" / "nemsd_dwa.sv"
BENCHES = ROOT / "tests" / "dwa"
UNITS = 8


def read_cases(path):
    """(reset_low, therm) for each cycle of a stimulus file."""
    cycles = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in ("0", "1") or len(words[1]) != UNITS or set(words[1]) - {"0", "1"}:
            raise ValueError(f"{path}:{number}: expected RST_N and {UNITS} THERM bits, found {line!r}")
        cycles.append((words[0] == "0", int(words[1], 2)))
    if not cycles:
        raise ValueError(f"{path}: no cycles")
    if not cycles[0][0]:
        raise ValueError(f"{path}: the first cycle must hold RST_N low")
    return cycles


def ones(word):
    return bin(word).count("1")


def expected_rows(cycles):
    """(SEL, CODE, pointer) that the logic must show after each capture edge."""
    rows = [None] * len(cycles)
    run = []

    # Line the model up with the RTL
    # The capture that follows a reset starts from pointer 0, and each count moves the pointer one
    # capture later, which is the model's row order, so each run of cycles after a reset is one call
    # of dwa.sequence. While RST_N is low, SEL passes THERM, CODE is its count and the pointer is 0.
    def close_run():
        if not run:
            return
        selections, pointers = dwa.sequence([ones(cycles[n][1]) for n in run], UNITS)
        for n, selected, pointer in zip(run, selections, pointers):
            sel = sum(1 << unit for unit in range(UNITS) if selected[unit])
            rows[n] = (sel, ones(cycles[n][1]), int(pointer))
        run.clear()

    for n, (reset_low, word) in enumerate(cycles):
        if reset_low:
            close_run()
            rows[n] = (word, ones(word), 0)
        else:
            run.append(n)
    close_run()
    return rows


def write_inputs(cycles, folder):
    """Stimulus and expected files for $readmemh."""
    folder = Path(folder)
    stimulus = folder / "dwa_stimulus.hex"
    expected = folder / "dwa_expected.hex"
    stimulus.write_text("".join(f"{(0 if low else 1) << UNITS | word:03x}\n" for low, word in cycles))
    expected.write_text("".join(f"{sel:02x}{code:x}{pointer:x}\n" for sel, code, pointer in expected_rows(cycles)))
    return stimulus, expected


def figure(lines, name):
    """The integer printed as 'name = N'; a missing or garbled line fails."""
    found = [line for line in lines if line.split("=")[0].strip() == name]
    if len(found) != 1:
        raise RuntimeError(f"{name}: expected one line, found {len(found)}")
    value = found[0].split("=", 1)[1].strip()
    if not value.isdigit():
        raise RuntimeError(f"{name}: cannot read {found[0]!r}")
    return int(value)


def simulate(top, folder, arguments):
    """Compile and run one testbench; its output lines."""
    binary = Path(folder) / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary), str(RTL), str(BENCHES / f"{top}.sv")],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{top}: vvp exited with {done.returncode}")
    return done.stdout.splitlines()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dwa_sim"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")

    # Write the model's sequence
    cycles = read_cases(CASES)
    stimulus, expected = write_inputs(cycles, folder)
    print(f"dwa_sim: {len(cycles)} cycles, expected rows in {expected}", flush=True)

    # Compare every cycle with the model
    arguments = [f"+stimulus={stimulus}", f"+cycles={len(cycles)}"]
    lines = simulate("nemsd_dwa_bench", folder, [*arguments, f"+expected={expected}"])
    mismatches = figure(lines, "mismatches")

    # Reset from an unknown state
    lines = simulate("nemsd_dwa_reset_bench", folder, arguments)
    unknown = figure(lines, "unknown_outputs")

    print(f"mismatches = {mismatches}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"dwa_sim: {error}", file=sys.stderr)
        sys.exit(1)
