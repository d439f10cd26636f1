"""Tests of the report parsers of the DWA flow bench."""

import shutil
from pathlib import Path

import pytest

import dwa_flow

CASES = Path(__file__).resolve().parent / "cases" / "dwa_flow"


def test_setup_slack_is_the_worst_group_in_either_order():
    assert dwa_flow.worst_slack(CASES / "setup_p2_worst.rpt", "max_delay/setup") == pytest.approx(3.6022)
    assert dwa_flow.worst_slack(CASES / "setup_delay_worst.rpt", "max_delay/setup") == pytest.approx(1.2405)


def test_violated_setup_slack_is_negative():
    assert dwa_flow.worst_slack(CASES / "setup_violated.rpt", "max_delay/setup") == pytest.approx(-0.46)


def test_hold_slack_known_answer():
    assert dwa_flow.worst_slack(CASES / "hold.rpt", "min_delay/hold") == pytest.approx(0.4105)


def test_hold_report_read_as_setup_fails():
    with pytest.raises(dwa_flow.ReportError, match="min_delay/hold group"):
        dwa_flow.worst_slack(CASES / "hold.rpt", "max_delay/setup")


@pytest.mark.parametrize("name", ["setup_garbled.rpt", "setup_empty.rpt", "no_such.rpt"])
def test_unreadable_slack_report_fails(name):
    with pytest.raises(dwa_flow.ReportError):
        dwa_flow.worst_slack(CASES / name, "max_delay/setup")


def test_drc_violations_are_counted():
    assert dwa_flow.drc_violations(CASES / "drc_three.rpt") == 3
    assert dwa_flow.drc_violations(CASES / "drc_clean.rpt") == 0


@pytest.mark.parametrize("name", ["drc_garbled.rpt", "no_such.rpt"])
def test_unreadable_drc_report_fails(name):
    with pytest.raises(dwa_flow.ReportError):
        dwa_flow.drc_violations(CASES / name)


def test_route_counts_known_answer():
    assert dwa_flow.route_counts(CASES / "route.rpt") == (2, 1)


def test_route_counts_without_antenna_fail():
    with pytest.raises(dwa_flow.ReportError, match="antenna_nets"):
        dwa_flow.route_counts(CASES / "route_no_antenna.rpt")


def test_power_known_answer():
    assert dwa_flow.total_power_uw(CASES / "power.rpt") == pytest.approx(11.6)


@pytest.mark.parametrize("name", ["power_garbled.rpt", "no_such.rpt"])
def test_unreadable_power_report_fails(name):
    with pytest.raises(dwa_flow.ReportError):
        dwa_flow.total_power_uw(CASES / name)


def test_route_violations_add_drc_antenna_and_unrouted(tmp_path):
    design = dwa_flow.DESIGN
    for source, target in [("setup_p2_worst.rpt", f"{design}_setup.rpt"), ("hold.rpt", f"{design}_hold.rpt"),
                           ("route.rpt", f"{design}_route.rpt"), ("drc_three.rpt", "5_route_drc.rpt"),
                           ("power.rpt", f"{design}_power.rpt")]:
        shutil.copy(CASES / source, tmp_path / target)
    found = dwa_flow.figures(tmp_path)
    assert found["route_violations"] == 6
    assert found["setup_slack_ns"] == pytest.approx(3.6022)
    assert found["hold_slack_ns"] == pytest.approx(0.4105)


def test_missing_drc_report_fails_the_run(tmp_path):
    design = dwa_flow.DESIGN
    for source, target in [("setup_p2_worst.rpt", f"{design}_setup.rpt"), ("hold.rpt", f"{design}_hold.rpt"),
                           ("route.rpt", f"{design}_route.rpt"), ("power.rpt", f"{design}_power.rpt")]:
        shutil.copy(CASES / source, tmp_path / target)
    with pytest.raises(dwa_flow.ReportError, match="5_route_drc.rpt"):
        dwa_flow.figures(tmp_path)
