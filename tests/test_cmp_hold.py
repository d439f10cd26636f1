"""Capture timing and hold check of the cmp_hold bench, run on known waveforms."""

from pathlib import Path

import pytest

import deck_check

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cmp_hold.sp"
FIGURES = ("held_changes", "strobe_to_p2_ns", "decision_delay_ns")

VDD = 1.8
PERIOD = 390.625e-9
START = 200e-9
CYCLES = 6
EDGE = 0.5e-9

# P2 edges after each clock rise; STROBE falls after P2D rise
P2_RISE = 195e-9
P2_FALL = 385e-9
STROBE_FALL = 221e-9

GAP = 8e-9
DELAY = 0.9e-9


def pwl(edges, high_first=False):
    return deck_check.pwl(edges, VDD, EDGE, high_first)


def cycle_start(k):
    return START + k * PERIOD


def strobe_rise(k, gaps):
    return cycle_start(k) + P2_RISE - gaps.get(k, GAP)


def waves(gaps=None, delays=None, extra=None, strobe=True, d4_moves=True):
    """Sources of P2, STROBE and the decisions.

    gaps and delays map a cycle (0 is the first after START) to its STROBE-to-P2 interval and to
    the delay of d4's change after STROBE. extra maps a node to the times of its own changes.
    """
    gaps = gaps or {}
    delays = delays or {}
    extra = extra or {}
    count = CYCLES + 2
    p2 = [e for k in range(count) for e in (cycle_start(k) + P2_RISE, cycle_start(k) + P2_FALL)]
    strobe_edges = [e for k in range(count) for e in (strobe_rise(k, gaps), cycle_start(k) + STROBE_FALL)]
    d4 = [strobe_rise(k, gaps) + delays.get(k, DELAY) for k in range(count)] if d4_moves else []
    sources = {"p2": pwl(p2), "strobe": pwl(strobe_edges) if strobe else "0", "d4": pwl(d4)}
    for node in ("d7", "d6", "d5", "d3", "d2", "d1", "d0"):
        high = node in ("d3", "d2", "d1", "d0")
        sources[node] = pwl(extra.get(node, []), high_first=high)
    return sources


def run(tmp_path, sources):
    """Run the bench's check on the given sources and return its printed figures."""
    params = {"tstop": START + (CYCLES + 1.6) * PERIOD, "start": START, "per": PERIOD, "cycles": CYCLES,
              "half": VDD / 2, "swing": 0.2 * VDD}
    return deck_check.run(tmp_path, BENCH, sources, params, FIGURES, "cmp_hold")


def test_known_interval_and_delay(tmp_path):
    figures = run(tmp_path, waves())
    assert figures["held_changes"] == 0
    assert figures["strobe_to_p2_ns"] == pytest.approx(GAP * 1e9, abs=0.02)
    assert figures["decision_delay_ns"] == pytest.approx(DELAY * 1e9, abs=0.02)


@pytest.mark.parametrize("gaps", [{1: 7.0e-9, 4: 6.5e-9}, {1: 6.5e-9, 4: 7.0e-9}])
def test_least_interval_in_either_order(tmp_path, gaps):
    figures = run(tmp_path, waves(gaps=gaps))
    assert figures["strobe_to_p2_ns"] == pytest.approx(6.5, abs=0.02)
    assert figures["held_changes"] == 0


@pytest.mark.parametrize("delays", [{1: 1.4e-9, 4: 1.1e-9}, {1: 1.1e-9, 4: 1.4e-9}])
def test_latest_decision_in_either_order(tmp_path, delays):
    figures = run(tmp_path, waves(delays=delays))
    assert figures["decision_delay_ns"] == pytest.approx(1.4, abs=0.02)


def test_latest_decision_of_another_comparator(tmp_path):
    late = strobe_rise(3, {}) + 1.6e-9
    figures = run(tmp_path, waves(extra={"d6": [late]}))
    assert figures["decision_delay_ns"] == pytest.approx(1.6, abs=0.02)
    assert figures["held_changes"] == 0


def test_last_crossing_of_a_bouncing_output(tmp_path):
    # d6 rises, falls and rises again before the capture, so its decision is taken at the last rise.
    rise = strobe_rise(2, {})
    figures = run(tmp_path, waves(extra={"d6": [rise + 0.8e-9, rise + 1.5e-9, rise + 2.2e-9]}))
    assert figures["decision_delay_ns"] == pytest.approx(2.2, abs=0.02)


def test_interval_is_not_taken_from_the_strobe_fall(tmp_path):
    # The strobe falls 26 ns after P2 rise, far from the 8 ns that its rise gives.
    figures = run(tmp_path, waves(gaps={2: 4e-9}))
    assert figures["strobe_to_p2_ns"] == pytest.approx(4.0, abs=0.02)


def test_decision_after_capture_is_a_held_change(tmp_path):
    figures = run(tmp_path, waves(delays={3: GAP + 2e-9}))
    assert figures["held_changes"] >= 1


def test_missing_strobe_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, waves(strobe=False))


def test_no_decision_change_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, waves(d4_moves=False))


def test_absent_node_fails(tmp_path):
    sources = waves()
    del sources["d0"]
    with pytest.raises(RuntimeError):
        run(tmp_path, sources)
