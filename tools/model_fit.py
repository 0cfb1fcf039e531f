#!/usr/bin/env python3
"""Model bench"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["ladder", "core", "dgl", "por", "lock", "trip"]
LEVELS = ["spice/llano_afe.spice", "benches/fixtures.spice"]
MODEL_SOURCES = ["rtl/llano_seq.sv", "model/llano_watch_model.sv", "model/llano_model_bench.sv"]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

FIGURES = {
    "ladder": ["ratio_fall", "ratio_rise", "ratio_ref", "ref_load_ohm", "ref_ok_v"],
    "core": ["offset_v", "sweep_down_v", "sweep_up_v", "cmp_fall_ns", "cmp_rise_ns", "bias_start_ns"],
    "dgl": ["dgl_assert_ns", "dgl_release_ns"],
    "por": ["release_v", "collapse_v", "step_delay_ns"],
    "lock": ["lockout_v", "headroom_v"],
    "trip": ["fall_v", "rise_v"],
    "model": ["release_v", "first_v", "por_low_at_08", "fall_v", "rise_v"],
}

# Slope of the POR block's 1 ms ramp, in V/ns for a rail of 1 V
RAMP_NS = 1.0e6


class FitError(Exception):
    pass


def parse_figures(text, names):
    """Read 'name = number' lines; every name must appear exactly once and be a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FitError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FitError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise FitError(f"{name} is not finite: {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError("missing " + ", ".join(missing))
    return found


def ramp_release(v_release, tau_ns, slope, v_collapse):
    """Rail at which the model's POR releases on a ramp of slope V/ns from 0 V.

    The ramp node is held at 0 V until the rail passes v_collapse, then follows it
    with time constant tau: v = v_collapse + s t - s tau - (v_collapse - s tau) exp(-t / tau).
    """
    if v_release <= v_collapse:
        raise FitError(f"release {v_release:.4f} V is not above collapse {v_collapse:.4f} V")

    def node(t):
        return v_collapse + slope * t - slope * tau_ns - (v_collapse - slope * tau_ns) * math.exp(-t / tau_ns)

    # Bisect on time; the node rises monotonically once the rail is over the collapse level
    low, high = 0.0, (v_release - v_collapse) / slope + 50.0 * tau_ns
    if node(high) < v_release:
        raise FitError("the ramp node never reaches the release level")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if node(middle) < v_release:
            low = middle
        else:
            high = middle
    return v_collapse + slope * high


def step_delay(v_release, tau_ns, v_step):
    """Delay of the model's POR after a step of the rail from 0 V to v_step."""
    if not 0.0 < v_release < v_step:
        raise FitError(f"release {v_release:.4f} V is not between 0 V and the step to {v_step:.4f} V")
    return -tau_ns * math.log(1.0 - v_release / v_step)


def fit_por(ramp_release_v, delay_ns, v_step, slope, v_collapse):
    """Release level and time constant that give the block's ramp release and step delay."""
    if delay_ns <= 0.0:
        raise FitError(f"step delay {delay_ns:.1f} ns is not positive")
    if not v_collapse < ramp_release_v < v_step:
        raise FitError(f"ramp release {ramp_release_v:.4f} V is outside {v_collapse:.4f} to {v_step:.4f} V")

    # Iterate on the release level; the ramp lag shrinks it by about slope * tau
    v_release = ramp_release_v
    for _ in range(100):
        tau_ns = delay_ns / -math.log(1.0 - v_release / v_step)
        error = ramp_release(v_release, tau_ns, slope, v_collapse) - ramp_release_v
        v_release -= error
        if abs(error) < 1e-7:
            return v_release, tau_ns
        if v_release <= v_collapse:
            raise FitError("no release level fits the ramp and the step")
    raise FitError("the POR fit did not converge")


def check_rail_levels(collapse_v, lockout_v, headroom_v):
    """The collapse level must sit under the lockout, and the lockout under the headroom level."""
    if not collapse_v < lockout_v:
        raise FitError(f"collapse {collapse_v:.4f} V is not under lockout {lockout_v:.4f} V")
    if not lockout_v < headroom_v:
        raise FitError(f"lockout {lockout_v:.4f} V is not under headroom {headroom_v:.4f} V")


def model_parameters(blocks):
    """Model parameters from the block figures."""
    ladder, core, dgl, por, lock = blocks["ladder"], blocks["core"], blocks["dgl"], blocks["por"], blocks["lock"]
    if not ladder["ratio_rise"] < ladder["ratio_fall"]:
        raise FitError("the rising tap is not under the falling tap")
    check_rail_levels(por["collapse_v"], lock["lockout_v"], lock["headroom_v"])
    v_release, tau_ns = fit_por(por["release_v"], por["step_delay_ns"], blocks["vdd"],
                                blocks["vdd"] / RAMP_NS, por["collapse_v"])
    return {
        "RATIO_FALL": ladder["ratio_fall"],
        "RATIO_RISE": ladder["ratio_rise"],
        "RATIO_REF": ladder["ratio_ref"],
        "OFFSET_V": core["offset_v"],
        "CMP_FALL_NS": core["cmp_fall_ns"],
        "CMP_RISE_NS": core["cmp_rise_ns"],
        "BIAS_START_NS": core["bias_start_ns"],
        "DGL_ASSERT_NS": dgl["dgl_assert_ns"],
        "DGL_RELEASE_NS": dgl["dgl_release_ns"],
        "POR_RELEASE_V": v_release,
        "POR_TAU_NS": tau_ns,
        "POR_COLLAPSE_V": por["collapse_v"],
        "POR_LOCKOUT_V": lock["lockout_v"],
        "HEADROOM_V": lock["headroom_v"],
        "REF_OK_V": ladder["ref_ok_v"],
        "REF_LOAD_OHM": ladder["ref_load_ohm"],
        "VDD": blocks["vdd"],
        "VREF_SOURCE": blocks["vref"],
    }


def model_figures(model, transistor, ref_load_ohm):
    """The bench's figures from the model's crossings and the transistor trip.

    The reference ladder loads the source, so each kOhm of source impedance
    lowers the reference at the pin, and the trip with it, by trip / load.
    """
    if ref_load_ohm <= 0.0:
        raise FitError(f"reference ladder load {ref_load_ohm:.4g} Ohm is not positive")
    margin_mv = (model["first_v"] - model["rise_v"]) * 1000.0
    if not model["por_low_at_08"]:
        margin_mv = (0.8 - model["rise_v"]) * 1000.0
    return {
        "trip_error_mv": abs(model["fall_v"] - transistor["fall_v"]) * 1000.0,
        "trip_difference_mv": (model["fall_v"] - transistor["fall_v"]) * 1000.0,
        "fall_v": model["fall_v"],
        "rise_v": model["rise_v"],
        "hyst_mv": (model["rise_v"] - model["fall_v"]) * 1000.0,
        "transistor_fall_v": transistor["fall_v"],
        "transistor_rise_v": transistor["rise_v"],
        "transistor_hyst_mv": (transistor["rise_v"] - transistor["fall_v"]) * 1000.0,
        "por_margin_mv": margin_mv,
        "por_release_v": model["release_v"],
        "ref_mv_per_kohm": -model["fall_v"] * 1.0e3 / ref_load_ohm * 1.0e3,
    }


def run(command, log, cwd=ROOT):
    """Run a tool, keep its output, and fail on a non-zero exit."""
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise FitError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def simulate_block(block, header, netlist, work):
    """Simulate one block deck through the corner's header and the cell netlist."""
    deck = work / f"{block}.sp"
    lines = [f"model bench: {block}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [f".include {ROOT / 'benches/model' / (block + '.spice')}", ".end", ""]
    deck.write_text("\n".join(lines))
    output = run(["ngspice", "-b", str(deck)], work / f"{block}.log")
    return parse_figures(output, FIGURES[block])


def simulate_model(parameters, work):
    """Compile the model bench with the parameters and run it in Icarus."""
    binary = work / "model.vvp"
    libraries = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    for library in libraries:
        if not library.is_file():
            raise FitError(f"kit Verilog not found: {library}")

    # Elaborate only the kit cells that the sequencer names, in their zero-delay form
    overrides = [f"-Pllano_model_bench.{name}={value:.9g}" for name, value in parameters.items()]
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    for library in libraries:
        sources += ["-l", str(library)]
    run(["iverilog", "-g2012", "-Wall", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "llano_model_bench",
         "-o", str(binary), *overrides, *sources], work / "iverilog.log")
    output = run(["vvp", "-N", str(binary)], work / "model.log")
    return parse_figures(output, FIGURES["model"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vref", type=float, default=os.environ.get("SIGNOFF_VREF", "1.2"))
    args = parser.parse_args()
    for name in ("header", "netlist", "work", "vdd"):
        if getattr(args, name) is None:
            parser.error(f"--{name} is not given and its SIGNOFF_ variable is not set")
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        # Simulate the blocks at the corner
        blocks = {"vdd": args.vdd, "vref": args.vref}
        for block in BLOCKS:
            print(f"model: simulating {block}", flush=True)
            blocks[block] = simulate_block(block, Path(args.header).resolve(), Path(args.netlist).resolve(), work)
            for name, value in blocks[block].items():
                print(f"* {block} {name} {value:.6g}", flush=True)

        # Fit the parameters and run the model
        parameters = model_parameters(blocks)
        for name, value in parameters.items():
            print(f"* parameter {name} {value:.6g}", flush=True)
        print("model: running the model in Icarus", flush=True)
        model = simulate_model(parameters, work)
    except FitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Report the figures
    for name, value in model_figures(model, blocks["trip"], parameters["REF_LOAD_OHM"]).items():
        print(f"{name} = {value:.6g}")
    print(f"block_release_v = {blocks['por']['release_v']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
