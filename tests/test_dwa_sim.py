"""Tests of the DWA logic bench's inputs and figures."""

from pathlib import Path

import pytest

import dwa_sim

CASES = Path(__file__).resolve().parent / "cases"


def test_expected_rows_follow_the_pointer_and_restart_after_reset():
    rows = dwa_sim.expected_rows(dwa_sim.read_cases(CASES / "dwa_short.txt"))
    assert rows == [
        (0b10100101, 4, 0),
        (0b00000111, 3, 0),
        (0b11111000, 5, 3),
        (0b01111111, 7, 0),
        (0b10000011, 3, 7),
        (0b00110000, 2, 0),
        (0b11111111, 8, 0),
        (0b00000001, 1, 0),
    ]


def test_written_files_hold_one_row_a_cycle(tmp_path):
    cycles = dwa_sim.read_cases(CASES / "dwa_short.txt")
    stimulus, expected = dwa_sim.write_inputs(cycles, tmp_path)
    assert stimulus.read_text().split()[:3] == ["0a5", "107", "11f"]
    assert expected.read_text().split()[:3] == ["a540", "0730", "f853"]


@pytest.mark.parametrize("name", ["dwa_garbled.txt", "no_such.txt"])
def test_unreadable_stimulus_fails(name):
    with pytest.raises((ValueError, OSError)):
        dwa_sim.read_cases(CASES / name)


def test_stimulus_must_start_in_reset(tmp_path):
    path = tmp_path / "free.txt"
    path.write_text("1 00000111\n")
    with pytest.raises(ValueError, match="RST_N low"):
        dwa_sim.read_cases(path)


def test_figure_reads_one_line():
    assert dwa_sim.figure(["noise", "mismatches = 12"], "mismatches") == 12


@pytest.mark.parametrize("lines", [[], ["mismatches = x"], ["mismatches = 1", "mismatches = 2"]])
def test_missing_or_garbled_figure_fails(lines):
    with pytest.raises(RuntimeError):
        dwa_sim.figure(lines, "mismatches")
