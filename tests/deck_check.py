"""Runs a bench's .control section on known source waveforms."""

import re
import shutil
import subprocess
from pathlib import Path

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small", re.M)


def pwl(edges, vdd, edge, high_first=False):
    """PWL text of a logic line that starts high or low and changes at each time in edges."""
    level = vdd if high_first else 0.0
    points = [(0.0, level)]
    for time in sorted(edges):
        points.append((time, level))
        level = vdd - level
        points.append((time + edge, level))
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def control_block(bench):
    """The .control section of a bench deck, as the bench runs it."""
    text = Path(bench).read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run(tmp_path, bench, sources, params, names, tag):
    """Run the bench's control section on voltage sources and return the printed figures in names.

    sources maps a node to its source text and params gives the .csparam values. An ngspice error
    or a figure that is not printed raises RuntimeError."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the path")
    lines = [f"* {tag} check on known waveforms"]
    lines += [f"v{node} {node} 0 {wave}" for node, wave in sources.items()]
    lines += [f".csparam {name}={value:.6e}" if isinstance(value, float) else f".csparam {name}={value}"
              for name, value in params.items()]
    lines += [control_block(bench), ".end"]
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join(lines) + "\n")
    print(f"running {deck}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    if FAILURE.search(log):
        raise RuntimeError("ngspice reported an error:\n" + "\n".join(line for line in log.splitlines() if "rror" in line))
    figures = {}
    for name in names:
        found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if found is None:
            raise RuntimeError(f"{name} not printed:\n" + "\n".join(line for line in log.splitlines() if tag in line))
        figures[name] = float(found.group(1))
    print(figures)
    return figures
