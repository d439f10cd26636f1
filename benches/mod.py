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
import model_params

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.modulator import EFFECTS, NOISE, dc_codes  # noqa: E402
from model.params import ParamsError, load  # noqa: E402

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
SEL_NODES = tuple(f"v(xdut.sel{bit})" for bit in range(8))
TAP_NODES = tuple(f"v(xdut.xquant.t{tap})" for tap in range(8))
WAVES = [*(f"v({node})" for node in SUPPLY_NODES), *(f"i(v{name})" for name in SUPPLIES), *(f"v({bit})" for bit in CODE_BITS),
         "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.p1a)", "v(xdut.p2a)", "v(xdut.p2d)", "v(xdut.strobe)",
         *SEL_NODES, "v(xdut.sp)", "v(xdut.sn)", *TAP_NODES, "v(xdut.xint1.sump)", "v(xdut.xint1.sumn)", "v(xdut.ch)", "v(xdut.chb)"]
STEP = 0.25
MODEL_INPUT = -0.7
DAC_DELAY = 2e-9
REISSUE_FILE = "dwa_reissue.txt"
COSIM = "build/rtl/nemsd_dwa_cosim.vvp"
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|could not find a valid modelname")
REVERSAL = re.compile(r"^Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!$")


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None:
        sys.exit(f"mod: SIGNOFF_{name} is not set; run this bench through signoff sim or signoff run")
    return value


def strobe_marks(start, cycles):
    """A source whose corners put time points every 0.5 ns while the comparators decide.

    Without them the step runs to 1.5 ns straight across the strobe, and the latches resolve at random.
    The window, 2.5 to 14 ns after the falling clock edge, holds the P1A fall and the strobe that
    follows it by up to 1 ns at every corner and crossing, with the regeneration after it.
    """
    corners = [start + cycle * PERIOD + PERIOD / 2 + 2.5e-9 + 0.5e-9 * mark for cycle in range(cycles + 1) for mark in range(24)]
    pairs = [f"{time:.7e} {index % 2}" for index, time in enumerate(corners)]
    rows = ["+ " + " ".join(pairs[row:row + 6]) for row in range(0, len(pairs), 6)]
    return "* time points at the strobe\nvmarks marks 0 pwl(0 0\n" + "\n".join(rows) + ")\nrmarks marks 0 1meg"


def deck(corner, vin_fs, cycles, reset=0.25):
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

* clock from the end of the ramp, reset held for {reset:g} cycles
vvclk clk_source 0 pulse(0 {vdd:g} {start:g} 1n 1n {PERIOD / 2 - 1e-9:g} {PERIOD:g})
rclk clk_source clk 100
vvrst rst_source 0 pwl(0 0 {start + reset * PERIOD:g} 0 {start + reset * PERIOD + 1e-9:g} {vddd:g})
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


def held_cycles(reset):
    """Whole cycles spent in reset ahead of the start-up and DC windows."""
    return int(math.floor(reset))


def run(corner, vin_fs, folder, reset=0.25):
    cosim = ROOT / COSIM
    if not cosim.is_file():
        sys.exit(f"mod: {cosim} is missing; run make rtl")
    link = folder / "nemsd_dwa_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(cosim)
    cycles = held_cycles(reset) + DISCARD + COUNT
    text, start = deck(corner, vin_fs, cycles, reset)
    (folder / "mod.sp").write_text(text)
    print(f"mod: simulating {cycles} cycles at {corner['name']}, vin {vin_fs:g} FS, reset held {reset:g} cycles", flush=True)
    with (folder / "mod.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "mod.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    # The Icarus shim reports a time reversal when ngspice rejects a step in which the logic's
    # outputs changed. Such a line is counted, not fatal, because the wrapper re-issues what the
    # step lost and every cycle's SEL and CODE are checked against the DWA sequence below.
    lines = (folder / "mod.log").read_text(errors="replace").splitlines()
    failed = [line for line in lines if FAILURE.search(line) and not REVERSAL.match(line.strip())]
    if done.returncode != 0 or failed:
        sys.exit(f"mod: ngspice failed ({failed[0] if failed else f'exit {done.returncode}'}); see {folder / 'mod.log'}")
    return start


def cycle_edges(time, wave, threshold, start, cycles, rising, name):
    """The first edge of a phase in each cycle after start; every cycle must have one."""
    found = measure.edges(time, wave, threshold, rising=rising)
    found = found[found > start]
    if len(found) < cycles:
        raise measure.MeasureError(f"{name} has {len(found)} edges in {cycles} cycles")
    return found[:cycles]


def figures(corner, vin_fs, folder, start, reset=0.25):
    waves = measure.read_waveforms(folder / "waves.txt", WAVES)
    time, vddd, vdd, vcm = waves["time"], float(corner["vddd"]), float(corner["vdd"]), float(corner["vcm"])
    held = held_cycles(reset)
    cycles = held + DISCARD + COUNT

    def at(name, instants):
        return measure.sample(time, waves[name], instants)

    # Find each cycle's DAC enable, strobe and first-integrator sampling edge
    enables = cycle_edges(time, waves["v(xdut.p2d)"], vdd / 2, start, cycles, True, "P2D")
    strobes = measure.edges(time, waves["v(xdut.strobe)"], vdd / 2, rising=True)
    strobes = np.array([strobes[strobes < enable][-1] if np.any(strobes < enable) else np.nan for enable in enables])
    if np.any(np.isnan(strobes)) or np.any(np.diff(strobes) <= 0):
        raise measure.MeasureError("a cycle has no comparator strobe ahead of its DAC enable")
    samples_one = cycle_edges(time, waves["v(xdut.p2a)"], vdd / 2, start, cycles, False, "P2A")
    samples_two = cycle_edges(time, waves["v(xdut.p1a)"], vdd / 2, start, cycles, False, "P1A")

    # Read CODE and the SEL lines at each DAC enable
    dac_instants = enables + DAC_DELAY
    codes = measure.decode([at(f"v({bit})", dac_instants) for bit in CODE_BITS], vddd)
    sel_levels = np.array([at(node, dac_instants) for node in SEL_NODES])
    dac_counts = np.sum(sel_levels > vddd / 2, axis=0)
    mismatches = measure.dac_code_mismatches(sel_levels, codes, vddd)
    sequence = measure.dwa_sequence_errors(sel_levels[:, held:], codes[held:], vddd)

    # Read the chopper state at each DAC enable, which must alternate after reset
    chopper = at("v(xdut.ch)", dac_instants)
    chopper_misses = measure.chopper_misses(chopper[held:], at("v(xdut.chb)", dac_instants)[held:], vdd)

    # Read S and the thresholds at each strobe
    s_plus, s_minus = at("v(xdut.sp)", strobes), at("v(xdut.sn)", strobes)
    thresholds = measure.quantizer_thresholds(np.array([at(node, strobes) for node in TAP_NODES]))
    expected = measure.quantizer_codes(s_plus - s_minus, thresholds)
    misses = measure.quantizer_misses(expected[2:], codes[2:])
    s_offset = measure.common_mode_offset_mv(s_plus, s_minus, vcm)

    # Read x1 and OTA1's summing nodes where x1 is sampled
    # The summing nodes differ by OTA1's input-referred offset plus x1 over the loop gain, which
    # is tens of microvolts, so their mean over the DC window gives the offset of this sample.
    x1 = at("v(xdut.x1p)", samples_one - 1e-9) - at("v(xdut.x1n)", samples_one - 1e-9)
    summing = at("v(xdut.xint1.sump)", samples_one - 1e-9) - at("v(xdut.xint1.sumn)", samples_one - 1e-9)
    recovery = measure.recovery_cycles(x1[held:], STEP)

    # Print every cycle so that a run can be read before its figures are trusted
    print("mod: cycle code dac_count quantizer s_diff_mv s_cm_mv x1_mv ch")
    for n in range(cycles):
        print(f"mod: {n:5d} {codes[n]:4d} {dac_counts[n]:9d} {expected[n]:9d} {1e3 * (s_plus[n] - s_minus[n]):9.2f}"
              f" {1e3 * ((s_plus[n] + s_minus[n]) / 2 - vcm):7.2f} {1e3 * x1[n]:7.2f} {int(chopper[n] > vdd / 2):2d}")
    print("mod: codes " + " ".join(map(str, codes)))

    # Average the code after reset and start-up, and compare it with the input
    window = codes[held:]
    error = measure.dc_error_pct(window, vin_fs, DISCARD, COUNT)
    mean = measure.average_code(window, DISCARD, COUNT)

    # Sum the power of every bench source but the input
    powers = [-waves[f"v({node})"] * waves[f"i(v{name})"] for node, name in zip(SUPPLY_NODES, SUPPLIES)]
    power = measure.average_power(time, powers, start + (held + DISCARD) * PERIOD, PERIOD, COUNT)

    # Sample each integrator's output common mode at the end of its active phase
    def common_mode(positive, negative, instants):
        return (measure.sample(time, waves[positive], instants) + measure.sample(time, waves[negative], instants)) / 2

    one = common_mode("v(xdut.x1p)", "v(xdut.x1n)", samples_one - 1e-9)
    two = common_mode("v(xdut.x2p)", "v(xdut.x2n)", samples_two - 1e-9)
    startup = measure.startup_cycles([one[held:], two[held:]])
    offsets = [1e3 * (float(np.median(wave[-16:])) - vcm) for wave in (one, two)]
    reissued = measure.reissued_bits(folder / REISSUE_FILE)
    log = folder / "mod.log"
    if not log.is_file():
        raise measure.MeasureError(f"no simulator log {log}")
    reversals = sum(1 for line in log.read_text(errors="replace").splitlines() if REVERSAL.match(line.strip()))

    print(f"mean_code_fs = {mean:.6f}")
    print(f"dc_error_pct = {error:.5f}")
    print(f"power_mw = {power * 1e3:.5f}")
    print(f"int1_cm_offset_mv = {offsets[0]:.2f}")
    print(f"int2_cm_offset_mv = {offsets[1]:.2f}")
    print(f"startup_cycles = {startup if not math.isnan(startup) else 'nan'}")
    print(f"dac_code_mismatches = {mismatches}")
    print(f"dwa_sequence_errors = {sequence}")
    print(f"chopper_misses = {chopper_misses}")
    print(f"reissued_bits = {reissued}")
    print(f"cosim_time_reversals = {reversals}")
    print(f"quantizer_misses = {misses}")
    print(f"s_cm_offset_mv = {s_offset:.2f}")
    print(f"recovery_cycles = {recovery if not math.isnan(recovery) else 'nan'}")
    print(f"int1_offset_mv = {1e3 * float(np.mean(summing[held + DISCARD:])):.3f}")
    return mean


def model_error(corner, vin_fs, folder, mean):
    """The model's averaged code at the same input and corner, against the transistors' code.

    The parameters are measured here, on the same netlists, and the noise effects stay off because
    the transient has none. The supply is held steady in the transient, so its coefficient is not
    measured and the supply effect stays off too.
    """
    work = folder / "model"
    work.mkdir(exist_ok=True)
    print(f"mod: measuring the model's parameters at {corner['name']}", flush=True)
    block = model_params.block_corner(corner, os.environ.get("SIGNOFF_SEED", ""))
    try:
        model_params.measure(work, block, supply=False)
        params = load(work / "params.json")
    except ParamsError as error:
        raise measure.MeasureError(f"model parameters: {error}") from None
    codes = dc_codes(params, vin_fs, cycles=DISCARD + COUNT, effects=[name for name in EFFECTS if name not in (*NOISE, "supply")])
    # Average the model's codes with the same weights
    # A noiseless model can hold code 4 for the whole run at 0 FS, which the stuck-loop check of the
    # transistor average would refuse, so the weights are applied here without it.
    if len(codes) != DISCARD + COUNT or np.any((codes < 0) | (codes > 8)):
        raise measure.MeasureError(f"the model gave {len(codes)} codes, or a code outside 0 to 8")
    model_mean = float(np.dot(measure.sinc2_weights(COUNT), (codes[DISCARD:] - 4) / 4))
    print("mod: model codes " + " ".join(map(str, codes)))
    print(f"model_mean_code_fs = {model_mean:.6f}")
    print(f"model_error_pct = {100 * abs(model_mean - mean):.5f}")


def main():
    folder = Path(setting("DIR"))
    corner = {"name": setting("CORNER"), "header": setting("HEADER"), "netlist": setting("NETLIST"), "vdd": setting("VDD"),
              "vddd": setting("VDDD"), "vrefp": setting("VREFP"), "vrefn": setting("VREFN"), "vcm": setting("VCM"),
              "temp": setting("TEMP")}
    vin_fs = float(setting("VIN_FS"))
    reset = float(setting("RESET_CYCLES", "0.25"))
    if reset < 0.25:
        sys.exit(f"mod: RESET_CYCLES of {reset:g} ends reset before the first decision")
    start = run(corner, vin_fs, folder, reset)
    try:
        mean = figures(corner, vin_fs, folder, start, reset)
    except measure.MeasureError as error:
        sys.exit(f"mod: {error}")

    # A failed comparison leaves model_error_pct out and keeps the transistor figures above
    try:
        # Compare with the model at the model-agreement input of the nominal runs only
        # That row has no mismatch samples and no other input, and each comparison measures a whole
        # parameter set, a few CPU minutes that the other runs need not repeat.
        if os.environ.get("SIGNOFF_SEED"):
            print("mod: mismatch sample, so the model comparison is left to the nominal runs")
        elif abs(vin_fs - MODEL_INPUT) > 1e-9:
            print(f"mod: input {vin_fs:g} FS, so the model comparison is left to the runs at {MODEL_INPUT:g} FS")
        else:
            model_error(corner, vin_fs, folder, mean)
    except measure.MeasureError as error:
        print(f"mod: no model comparison: {error}")


if __name__ == "__main__":
    main()
