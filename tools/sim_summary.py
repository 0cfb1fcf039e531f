#!/usr/bin/env python3
"""Whole-macro simulation at typical."""

import re
import subprocess
import sys

BENCHES = ["macro", "trip", "step", "power", "ramp"]
FIGURES = {
    "macro": ["errors"],
    "trip": ["fall_v", "rise_v", "hyst_mv"],
    "step": ["bod_delay_us"],
    "power": ["wake_us", "iq_ua", "ipd_na", "iseq_pd_na", "iref_ua"],
    "ramp": ["margin_mv"],
}


def run_bench(config, bench):
    """Run one bench at tt and return its printed figures."""
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0"]
    print(f"sim: {bench} at tt", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    if result.returncode != 0 or not lines:
        sys.exit(f"sim: signoff sim {bench} failed:\n" + "\n".join(lines))

    # Read name=value pairs from the bench's summary line
    summary = next((line for line in lines if line.startswith(f"{bench} tt")), "")
    figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", summary))
    missing = [name for name in FIGURES[bench] if name not in figures]
    if missing:
        sys.exit(f"sim: {bench} printed no {', '.join(missing)}:\n" + "\n".join(lines))
    return figures


def main():
    config = sys.argv[1] if len(sys.argv) > 1 else "signoff/llano_watch.toml"
    table = []
    for bench in BENCHES:
        figures = run_bench(config, bench)
        for name in FIGURES[bench]:
            table.append((f"{bench}.{name}", figures[name]))

    # Print the typical figures
    print()
    print("llano-watch at tt (1.80 V, 27 C), extracted core, other blocks from their schematics")
    for name, value in table:
        print(f"  {name:20s} {float(value):10.4g}")


if __name__ == "__main__":
    main()
