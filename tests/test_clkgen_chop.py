"""Chopper clock check of the clkgen bench, run on known phase waveforms."""

from pathlib import Path

import pytest

import deck_check

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "clkgen.sp"

VDD = 1.8
PERIOD = 390.625e-9
START = 1.5e-6
CYCLES = 6
EDGE = 0.5e-9

# Phase edges after each P1 rise, as in the phase table of the architecture
P1A_FALL = 185e-9
P1_FALL = 190e-9
P2_RISE = 195e-9
P2D_RISE = 220e-9
P2A_FALL = 380e-9
P2_FALL = 385e-9
CH_DELAY = 5e-9


def pwl(edges, high_first):
    return deck_check.pwl(edges, VDD, EDGE, high_first)


def phases():
    """Edges of P1, P1A, P2A, P2D and STROBE for every cycle of the run."""
    rises = [START + k * PERIOD for k in range(CYCLES + 2)]
    p1 = [e for r in rises for e in (r, r + P1_FALL)]
    p1a = [e for r in rises for e in (r, r + P1A_FALL)]
    p2a = [START - PERIOD + P2_RISE] + [e for r in rises for e in (r + P2_RISE, r + P2A_FALL)]
    p2d = [START - PERIOD + P2_FALL] + [e for r in rises for e in (r + P2D_RISE, r + P2_FALL)]
    strobe = [e for r in rises for e in (r + P1A_FALL + 1e-9, r + P2D_RISE + 1e-9)]
    return {"p1": pwl(p1, False), "p1a": pwl(p1a, False), "p2a": pwl(p2a, True),
            "p2d": pwl(p2d, True), "strobe": pwl(strobe, False)}


def chop_edges(offset=CH_DELAY):
    """One CH change a cycle, offset after each P1 rise."""
    return [START + k * PERIOD + offset for k in range(CYCLES + 2)]


def run(tmp_path, ch, chb):
    """Run the bench's check on the given CH and CHB sources and return its printed figures."""
    sources = {"vdda": f"{VDD}", **phases()}
    if ch is not None:
        sources["ch"] = ch
    if chb is not None:
        sources["chb"] = chb
    params = {"tstop": START + (CYCLES + 1.6) * PERIOD, "start": START, "per": PERIOD, "cycles": CYCLES}
    return deck_check.run(tmp_path, BENCH, sources, params, ("strobe_misses", "chop_misses", "chop_delay_ns"), "clkgen")


def test_good_waveform(tmp_path):
    edges = chop_edges()
    figures = run(tmp_path, pwl(edges, False), pwl(edges, True))
    assert figures["strobe_misses"] == 0
    assert figures["chop_misses"] == 0
    assert figures["chop_delay_ns"] == pytest.approx(CH_DELAY * 1e9 + EDGE * 0.5e9, abs=0.2)


def test_ch_high_after_reset(tmp_path):
    edges = chop_edges()
    assert run(tmp_path, pwl(edges, True), pwl(edges, False))["chop_misses"] == 1


def test_change_in_p2(tmp_path):
    edges = chop_edges()
    late = list(edges)
    late[3] = START + 3 * PERIOD + P2D_RISE
    figures = run(tmp_path, pwl(late, False), pwl(edges, True))
    assert figures["chop_misses"] == 1
    assert figures["chop_delay_ns"] == 1000


def test_change_before_p1_rise(tmp_path):
    edges = chop_edges(-2e-9)
    assert run(tmp_path, pwl(edges, False), pwl(edges, True))["chop_misses"] == CYCLES


def test_glitch_inside_p1(tmp_path):
    edges = chop_edges()
    glitch = edges + [START + 2 * PERIOD + 50e-9, START + 2 * PERIOD + 60e-9]
    assert run(tmp_path, pwl(edges, False), pwl(glitch, True))["chop_misses"] == 1


def test_chb_stuck(tmp_path):
    edges = chop_edges()
    assert run(tmp_path, pwl(edges, False), f"{VDD}")["chop_misses"] == CYCLES


def test_delay_is_the_largest(tmp_path):
    # Edges are placed on the time points of the run, which are up to 0.5 ns apart.
    edges = chop_edges()
    early = list(edges)
    early[2] = START + 2 * PERIOD + 20e-9
    figures = run(tmp_path, pwl(early, False), pwl(early, True))
    assert figures["chop_misses"] == 0
    assert figures["chop_delay_ns"] == pytest.approx(20 + EDGE * 0.5e9, abs=0.2)
    later = list(edges)
    later[4] = START + 4 * PERIOD + 20e-9
    assert run(tmp_path, pwl(later, False), pwl(later, True))["chop_delay_ns"] == pytest.approx(figures["chop_delay_ns"], abs=0.25)


def test_missing_ch_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, None, pwl(chop_edges(), True))
