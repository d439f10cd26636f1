"""Tests of the DWA logic and its d_cosim wrapper in Icarus alone."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "nemsd_dwa.sv"]
BENCHES = ROOT / "tests" / "cosim"

# Decisions, SEL and CODE of each cycle after reset, the pointer starting at 0
EXPECTED = [("07", "07", 3), ("1f", "f8", 5), ("00", "00", 0), ("ff", "ff", 8), ("03", "03", 2),
            ("7f", "fd", 7), ("01", "02", 1), ("2b", "3c", 4), ("0b", "c1", 3), ("3f", "7e", 6),
            ("60", "81", 2)]


def simulate(folder, sources, top):
    """Compile and run one testbench; the lines it prints."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True, check=True)
    print(done.stdout)
    return done.stdout.splitlines()


@pytest.fixture(scope="module")
def dwa_lines(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dwa")
    print(f"dwa: running nemsd_dwa_tb in {folder}")
    lines = simulate(folder, [*RTL, BENCHES / "nemsd_dwa_tb.sv"], "nemsd_dwa_tb")
    samples = {}
    for line in lines:
        words = line.split()
        if words and words[0] == "sample":
            samples.setdefault(words[1], []).append((words[2], words[3], int(words[4])))
    return lines, samples


def test_no_output_is_unknown(dwa_lines):
    lines, samples = dwa_lines
    assert samples, "the testbench printed no samples"
    assert [line for line in lines if line.startswith("unknown")] == []


def test_decisions_pass_through_during_reset(dwa_lines):
    _, samples = dwa_lines
    assert samples["reset"] == [("a5", "a5", 4), ("3c", "3c", 4), ("ff", "ff", 8), ("ff", "ff", 8), ("0e", "0e", 3)]
    assert samples["again"] == [("18", "18", 2)]


def test_decisions_pass_through_until_the_first_capture(dwa_lines):
    _, samples = dwa_lines
    assert samples["release"] == [("07", "07", 3), ("81", "81", 2)]


def test_pointer_advances_by_each_count_and_wraps_at_8(dwa_lines):
    _, samples = dwa_lines
    found = [samples[f"cycle{n}"][0] for n in range(len(EXPECTED))]
    assert found == EXPECTED


def test_outputs_hold_the_captured_decisions(dwa_lines):
    _, samples = dwa_lines
    held = [samples[f"hold{n}"][0] for n in range(len(EXPECTED))]
    assert held == [("5a", sel, code) for _, sel, code in EXPECTED]


def test_wrapper_reissues_a_stale_output(tmp_path):
    print(f"dwa: running nemsd_dwa_cosim_tb in {tmp_path}")
    lines = simulate(tmp_path, [*RTL, ROOT / "rtl" / "nemsd_dwa_cosim.sv", BENCHES / "nemsd_dwa_cosim_tb.sv"],
                     "nemsd_dwa_cosim_tb")
    reissue = (tmp_path / "dwa_reissue.txt").read_text().splitlines()
    assert reissue[0] == "time_ns bit level"

    # SEL0 stays stale from 2 ns, but VDDD is only up after the clock edge at 10 ns, so it is re-issued
    # at the next check. SEL1 and CODE0 are stale at the first check after the capture at 50 ns, and
    # CODE0 again at the second.
    assert [line.split()[1:] for line in reissue[1:]] == [["SEL0", "1"], ["SEL1", "1"], ["CODE0", "0"], ["CODE0", "0"]]
    assert [float(line.split()[0]) for line in reissue[1:]] == pytest.approx([36.0, 56.0, 56.0, 62.0])
    pulses = [line for line in lines if line.startswith("dout") and 50.5 < float(line.split()[1]) < 70]
    assert pulses == ["dout 56.0 304", "dout 58.0 206", "dout 62.0 306", "dout 64.0 206"]
