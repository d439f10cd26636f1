#!/usr/bin/env python3
"""Whole modulator on transistors with a DC input."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 390.625e-9
RAMP = 5e-6
DISCARD = 32
COUNT = 128
FULL_SCALE = 1.0
SOURCE_RESISTANCE = 100
SUPPLIES = ("vdda", "vddd", "vrefp", "vrefn", "vcm", "vbias", "vclk", "vrst")
SUPPLY_NODES = ("vdda", "vddd", "vrefp", "vrefn", "vcm", "vbias", "clk_source", "rst_source")
CODE_BITS = ("code3", "code2", "code1", "code0")
WAVES = [*(f"v({node})" for node in SUPPLY_NODES), *(f"i(v{name})" for name in SUPPLIES), *(f"v({bit})" for bit in CODE_BITS),
         "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.p1a)", "v(xdut.p2a)"]
COSIM = "build/rtl/nemsd_dwa_cosim.vvp"
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|could not find a valid modelname")


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None:
        sys.exit(f"mod: SIGNOFF_{name} is not set; run this bench through signoff sim or signoff run")
    return value


def strobe_marks(start, cycles):
    """A source whose corners put time points every 0.5 ns while the comparators decide.

    Without them the step runs to 1.5 ns straight across the strobe, and the latches resolve at random.
    The window, 2.5 to 11 ns after the falling clock edge, holds the P1A fall at every corner.
    """
    corners = [start + cycle * PERIOD + PERIOD / 2 + 2.5e-9 + 0.5e-9 * mark for cycle in range(cycles + 1) for mark in range(18)]
    pairs = [f"{time:.7e} {index % 2}" for index, time in enumerate(corners)]
    rows = ["+ " + " ".join(pairs[row:row + 6]) for row in range(0, len(pairs), 6)]
    return "* time points at the strobe\nvmarks marks 0 pwl(0 0\n" + "\n".join(rows) + ")\nrmarks marks 0 1meg"


def deck(corner, vin_fs, cycles):
    vdd, vddd = float(corner["vdd"]), float(corner["vddd"])
    vrefp, vrefn, vcm = float(corner["vrefp"]), float(corner["vrefn"]), float(corner["vcm"])
    start = RAMP
    stop = start + (cycles + 1) * PERIOD
    half = vin_fs * FULL_SCALE / 2

    def ramp(level):
        return f"pwl(0 0 {RAMP:g} {level:g})"

    return f"""* nemsd modulator at {corner['name']}, vin {vin_fs:g} FS
.include {corner['header']}
.include {corner['netlist']}
.include {ROOT}/cells/nemsd_quant.spice
.include {ROOT}/cells/nemsd_digital.spice
.include {ROOT}/cells/nemsd_mod.spice

* supplies and bench reference, ramped together
vvdda vdda 0 {ramp(vdd)}
vvddd vddd 0 {ramp(vddd)}
vvrefp vrefp_source 0 {ramp(vrefp)}
rrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 {ramp(vrefn)}
rrefn vrefn_source vrefn 10
vvcm vcm_source 0 {ramp(vcm)}
rcm vcm_source vcm 10
vvbias vbias 0 {ramp(vdd)}
ibias vbias ibias pwl(0 0 {RAMP:g} 5u)

* input through its source resistance
vinp inp_source 0 pwl(0 0 {RAMP:g} {vcm + half:g})
rinp inp_source inp {SOURCE_RESISTANCE}
vinn inn_source 0 pwl(0 0 {RAMP:g} {vcm - half:g})
rinn inn_source inn {SOURCE_RESISTANCE}

* clock from the end of the ramp, reset held for the first quarter cycle
vvclk clk_source 0 pulse(0 {vdd:g} {start:g} 1n 1n {PERIOD / 2 - 1e-9:g} {PERIOD:g})
rclk clk_source clk 100
vvrst rst_source 0 pwl(0 0 {start + PERIOD / 4:g} 0 {start + PERIOD / 4 + 1e-9:g} {vddd:g})
rrst rst_source rst_n 100

xdut vdda vddd 0 inp inn vrefp vrefn vcm ibias clk rst_n code3 code2 code1 code0 nemsd_mod

{strobe_marks(start, cycles)}

* decimator input load
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f

* Relax the tolerances of the shared header: reltol=1e-4 triples the time points, and the
* XSPICE default of trtol=1 halves the step again, which puts a typical run near 45 minutes.
.option klu reltol=1e-3 xtrtol=7

.control
set wr_singlescale
set wr_vecnames
save {' '.join(WAVES)}
tran 1n {stop:g} 0 10n
wrdata waves.txt {' '.join(WAVES)}
.endc
.end
""", start


def run(corner, vin_fs, folder):
    cosim = ROOT / COSIM
    if not cosim.is_file():
        sys.exit(f"mod: {cosim} is missing; run make rtl")
    link = folder / "nemsd_dwa_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(cosim)
    text, start = deck(corner, vin_fs, DISCARD + COUNT)
    (folder / "mod.sp").write_text(text)
    print(f"mod: simulating {DISCARD + COUNT} cycles at {corner['name']}, vin {vin_fs:g} FS", flush=True)
    with (folder / "mod.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "mod.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    failed = [line for line in (folder / "mod.log").read_text(errors="replace").splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failed:
        sys.exit(f"mod: ngspice failed ({failed[0] if failed else f'exit {done.returncode}'}); see {folder / 'mod.log'}")
    return start


def figures(corner, vin_fs, folder, start):
    waves = measure.read_waveforms(folder / "waves.txt", WAVES)
    time, vddd, vdd = waves["time"], float(corner["vddd"]), float(corner["vdd"])
    cycles = DISCARD + COUNT

    # Read the code once a cycle, in P1, a quarter cycle after its update at P2 fall
    instants = [start + PERIOD * (n + 0.25) for n in range(cycles)]
    bits = [measure.sample(time, waves[f"v({bit})"], instants) for bit in CODE_BITS]
    codes = measure.decode(bits, vddd)
    print("mod: codes " + " ".join(map(str, codes)))

    # Average the code and compare it with the input
    error = measure.dc_error_pct(codes, vin_fs, DISCARD, COUNT)
    mean = measure.average_code(codes, DISCARD, COUNT)

    # Sum the power of every bench source but the input
    powers = [-waves[f"v({node})"] * waves[f"i(v{name})"] for node, name in zip(SUPPLY_NODES, SUPPLIES)]
    power = measure.average_power(time, powers, start + DISCARD * PERIOD, PERIOD, COUNT)

    # Sample each integrator's output common mode at the end of its active phase
    ends_one = measure.edges(time, waves["v(xdut.p2a)"], vdd / 2, rising=False)
    ends_two = measure.edges(time, waves["v(xdut.p1a)"], vdd / 2, rising=False)
    count = min(len(ends_one), len(ends_two))
    if count < cycles - 2:
        raise measure.MeasureError(f"only {count} phase edges in {cycles} cycles")

    def common_mode(positive, negative, instants):
        return (measure.sample(time, waves[positive], instants) + measure.sample(time, waves[negative], instants)) / 2

    one = common_mode("v(xdut.x1p)", "v(xdut.x1n)", ends_one[:count] - 1e-9)
    two = common_mode("v(xdut.x2p)", "v(xdut.x2n)", ends_two[:count] - 1e-9)
    startup = measure.startup_cycles([one, two])
    offsets = [1e3 * (float(np.median(wave[-16:])) - float(corner["vcm"])) for wave in (one, two)]

    print(f"mean_code_fs = {mean:.6f}")
    print(f"dc_error_pct = {error:.5f}")
    print(f"power_mw = {power * 1e3:.5f}")
    print(f"int1_cm_offset_mv = {offsets[0]:.2f}")
    print(f"int2_cm_offset_mv = {offsets[1]:.2f}")
    print(f"startup_cycles = {startup if not math.isnan(startup) else 'nan'}")


def main():
    folder = Path(setting("DIR"))
    corner = {"name": setting("CORNER"), "header": setting("HEADER"), "netlist": setting("NETLIST"), "vdd": setting("VDD"),
              "vddd": setting("VDDD"), "vrefp": setting("VREFP"), "vrefn": setting("VREFN"), "vcm": setting("VCM")}
    vin_fs = float(setting("VIN_FS"))
    start = run(corner, vin_fs, folder)
    try:
        figures(corner, vin_fs, folder, start)
    except measure.MeasureError as error:
        sys.exit(f"mod: {error}")


if __name__ == "__main__":
    main()
