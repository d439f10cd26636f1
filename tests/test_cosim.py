"""Test of the DWA logic in d_cosim between the buffer cells, read back at the buffer outputs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cosim" / "digital.sp"
COSIM = ROOT / "build" / "rtl" / "nemsd_dwa_cosim.vvp"
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|time reversal|"
                     r"could not find a valid modelname|WARNING: output scheduled|mismatched XSPICE/co-simulator")

# Stimulus of the deck: clock rises, reset release and the decisions of each cycle (D7 first)
PERIOD = 390.625e-9
RISE = 195e-9
RESET_CYCLES = 4
PATTERN = [0x07, 0xa5, 0x00, 0xff,
           0x07, 0x1f, 0x00, 0xff, 0x03, 0x7f, 0x01, 0x17, 0x3f, 0x07, 0x1f, 0x2b, 0xff, 0x01, 0x6f, 0x0f]
VDDD = 1.8

# Instants after each clock rise: ahead of the earliest P2D rise, and late in the cycle
CHECKS = (19e-9, 370e-9)

MODELS = """* tt transistor models for the buffer cells
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {combined}/continuous/parameters_fet_tt.spice
.include {combined}/continuous/parameters_res_nom.spice
.include {combined}/continuous/parameters_cap_nom.spice
.include {combined}/continuous/models_global.spice
.include {combined}/continuous/models_fet.spice
"""


def expected_outputs():
    """SEL and CODE of each cycle: the decisions during reset, then DWA from pointer 0."""
    pointer, expected = 0, []
    for cycle, decisions in enumerate(PATTERN):
        count = bin(decisions).count("1")
        if cycle < RESET_CYCLES:
            expected.append((decisions, count))
            continue
        sel = 0
        for unit in range(count):
            sel |= 1 << ((pointer + unit) % 8)
        expected.append((sel, count))
        pointer = (pointer + count) % 8
    return expected


def buffer_cell(pdk):
    """The kit's sky130_fd_sc_hd__buf_2 subcircuit, cut from the library netlist."""
    library = pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        pytest.fail(f"{library} is missing")
    found = re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", library.read_text(), re.S | re.M | re.I)
    if not found:
        pytest.fail(f"{library} holds no sky130_fd_sc_hd__buf_2")
    return found.group(0) + "\n"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the buffer cells have no models")
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
    combined = pdk / "libs.tech" / "combined"
    if not (combined / "continuous" / "models_fet.spice").is_file():
        pytest.fail(f"{combined} holds no transistor models")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not COSIM.is_file():
        pytest.fail(f"{COSIM} is missing; run make rtl")

    # Write the run folder
    folder = tmp_path_factory.mktemp("cosim")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "models.spice").write_text(MODELS.format(combined=combined))
    (folder / "cells.spice").write_text(buffer_cell(pdk) + f".include {ROOT / 'cells' / 'nemsd_digital.spice'}\n")
    (folder / "nemsd_dwa_cosim.vvp").symlink_to(COSIM)
    shutil.copy(DECK, folder / DECK.name)

    # Simulate
    print(f"cosim: simulating {len(PATTERN)} cycles in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    assert done.returncode == 0 and not failed, f"ngspice failed: {failed[:3] or done.returncode}"
    return folder


def levels(waves, names, instants):
    return measure.decode([measure.sample(waves["time"], waves[name], instants) for name in names], VDDD)


def test_outputs_at_the_buffers_follow_the_logic(run):
    d_names = [f"v(d{bit})" for bit in range(7, -1, -1)]
    sel_names = [f"v(sel{bit})" for bit in range(7, -1, -1)]
    code_names = [f"v(code{bit})" for bit in range(3, -1, -1)]
    waves = measure.read_waveforms(run / "waves.txt", d_names + sel_names + code_names)
    rises = RISE + PERIOD * np.arange(len(PATTERN))
    expected = expected_outputs()

    # Compare every cycle twice, and keep going to print them all
    wrong = []
    print("cosim: cycle check_ns decisions sel code expected")
    for check in CHECKS:
        decisions = levels(waves, d_names, rises + check)
        sel = levels(waves, sel_names, rises + check)
        code = levels(waves, code_names, rises + check)
        for cycle in range(len(PATTERN)):
            found = (int(decisions[cycle]), int(sel[cycle]), int(code[cycle]))
            wanted = (PATTERN[cycle], *expected[cycle])
            print(f"cosim: {cycle:5d} {check * 1e9:8.0f} {found[0]:02x} {found[1]:02x} {found[2]} "
                  f"{wanted[1]:02x} {wanted[2]}")
            if found != wanted:
                wrong.append((cycle, check))
    assert wrong == []


def test_reissues_come_only_at_the_checks_for_stale_bits(run):
    # A clean run may re-issue nothing, but the list must exist, and every entry must lie 6 or 12 ns
    # after a clock rise, where the wrapper checks, and name a bit whose buffer output was then wrong.
    path = run / "dwa_reissue.txt"
    count = measure.reissued_bits(path)
    print(f"cosim: {count} bits re-issued")
    rises = RISE + PERIOD * np.arange(len(PATTERN))
    lines = path.read_text().splitlines()[1:]
    names = sorted({f"v({line.split()[1].lower()})" for line in lines})
    waves = measure.read_waveforms(run / "waves.txt", names) if lines else {}
    for line in lines:
        when, bit, level = 1e-9 * float(line.split()[0]), line.split()[1].lower(), int(line.split()[2])
        after = when - rises
        assert np.any(np.abs(after - 6e-9) < 0.5e-9) or np.any(np.abs(after - 12e-9) < 0.5e-9), line
        found = measure.decode([measure.sample(waves["time"], waves[f"v({bit})"], [when - 50e-12])], VDDD)[0]
        assert found != level, line
