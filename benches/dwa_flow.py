#!/usr/bin/env python3
# DWA logic through OpenROAD-flow-scripts

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "nemsd_dwa"
PLATFORM = "sky130hd"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S.*)$")
ENDPOINT = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+\((MET|VIOLATED)\)$")
DRC_KEYS = ("srcs:", "bbox", "congestion information:", "comment:")


class ReportError(RuntimeError):
    pass


def worst_slack(path, check):
    """Least slack over the path groups of a 'report_checks -format end' report.

    check is 'max_delay/setup' or 'min_delay/hold'; a group of the other kind, a group without an
    endpoint, or a line that does not parse fails."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    slacks = []
    group = None
    endpoints = 0
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or set(text) <= {"-"} or text.startswith(("Required", "Endpoint")):
            continue
        header = GROUP.match(text)
        if header:
            if header.group(1) != check:
                raise ReportError(f"{path}: found a {header.group(1)} group in a {check} report")
            if group is not None and endpoints == 0:
                raise ReportError(f"{path}: group {group} has no endpoint")
            group, endpoints = header.group(2), 0
            continue
        row = ENDPOINT.match(text)
        if row is None or group is None:
            raise ReportError(f"{path}: cannot read {line!r}")
        required, actual, slack = (float(row.group(n)) for n in (2, 3, 4))
        if check.startswith("max"):
            expected = required - actual
        else:
            expected = actual - required
        if abs(expected - slack) > 2e-4 or (slack < 0) != (row.group(5) == "VIOLATED"):
            raise ReportError(f"{path}: slack does not agree with its times in {line!r}")
        slacks.append(slack)
        endpoints += 1
    if group is None or endpoints == 0:
        raise ReportError(f"{path}: no {check} endpoint")
    return min(slacks)


def drc_violations(path):
    """Entries of the detailed router's DRC report; an empty report is clean."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    count = 0
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
        elif not text.startswith(DRC_KEYS) or count == 0:
            raise ReportError(f"{path}: cannot read {line!r}")
    return count


def route_counts(path):
    """Unrouted and antenna-violating nets from the final session's count."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    counts = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in ("unrouted_nets", "antenna_nets") or not words[1].isdigit():
            raise ReportError(f"{path}: cannot read {line!r}")
        if words[0] in counts:
            raise ReportError(f"{path}: {words[0]} given twice")
        counts[words[0]] = int(words[1])
    for name in ("unrouted_nets", "antenna_nets"):
        if name not in counts:
            raise ReportError(f"{path}: no {name}")
    return counts["unrouted_nets"], counts["antenna_nets"]


def total_power_uw(path):
    """Total power of a 'report_power' report, in microwatts."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    totals = [line.split() for line in path.read_text().splitlines() if line.startswith("Total")]
    if len(totals) != 1:
        raise ReportError(f"{path}: expected one Total line, found {len(totals)}")
    words = totals[0]
    try:
        internal, switching, leakage, total = (float(word) for word in words[1:5])
    except (ValueError, IndexError):
        raise ReportError(f"{path}: cannot read {' '.join(words)!r}") from None
    if not all(map(math.isfinite, (internal, switching, leakage, total))):
        raise ReportError(f"{path}: cannot read {' '.join(words)!r}")
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise ReportError(f"{path}: the Total line does not add up")
    return total * 1e6


def figures(reports):
    """Every figure of a finished run, from its reports folder."""
    reports = Path(reports)
    unrouted, antenna = route_counts(reports / f"{DESIGN}_route.rpt")
    drc = drc_violations(reports / "5_route_drc.rpt")
    return {
        "setup_slack_ns": worst_slack(reports / f"{DESIGN}_setup.rpt", "max_delay/setup"),
        "hold_slack_ns": worst_slack(reports / f"{DESIGN}_hold.rpt", "min_delay/hold"),
        "drc_violations": drc,
        "antenna_nets": antenna,
        "unrouted_nets": unrouted,
        "route_violations": drc + antenna + unrouted,
        "power_uw": total_power_uw(reports / f"{DESIGN}_power.rpt"),
    }


def run_flow(work):
    """Run each ORFS stage with every output under work."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Keep ORFS, which runs in FLOW_HOME, writing only under work
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NEMSD_ROOT={ROOT}",
               "NUM_CORES=2"]
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        for stage in STAGES:
            start = time.monotonic()
            print(f"dwa_flow: {stage}", flush=True)
            done = subprocess.run([*command, stage], stdout=log, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise RuntimeError(f"{stage} failed (exit {done.returncode}), see {log_path}")
            print(f"dwa_flow: {stage} done in {time.monotonic() - start:.0f} s", flush=True)
    return work / "reports" / PLATFORM / DESIGN / "base"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dwa_flow"))
    reports = run_flow(folder / "orfs")
    for name, value in figures(reports).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError) as error:
        print(f"dwa_flow: {error}", file=sys.stderr)
        sys.exit(1)
