#!/usr/bin/env python3
"""Whole-macro simulation at typical."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

# Longest first, so the pool ends about when the longest bench does
BENCHES = ["macro", "power", "ramp", "trip", "step"]
FIGURES = {
    "macro": ["errors"],
    "trip": ["fall_v", "rise_v", "hyst_mv"],
    "step": ["bod_delay_us"],
    "power": ["wake_us", "iq_ua", "ipd_na", "iseq_pd_na", "iref_ua"],
    "ramp": ["margin_mv"],
}


class BenchError(Exception):
    pass


def read_figures(bench, lines):
    """Return the figures of a bench's summary line, or raise when one is missing."""
    summary = next((line for line in lines if line.startswith(f"{bench} tt")), "")
    figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", summary))
    missing = [name for name in FIGURES[bench] if name not in figures]
    if missing:
        raise BenchError(f"{bench} printed no {', '.join(missing)}:\n" + "\n".join(lines))
    return figures


def run_bench(config, bench):
    """Run one bench at tt in its own folder and return its printed figures."""
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0",
               "--out", f"build/sim/{bench}"]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    if result.returncode != 0 or not lines:
        raise BenchError(f"signoff sim {bench} failed:\n" + "\n".join(lines))
    return read_figures(bench, lines)


def main():
    config = sys.argv[1] if len(sys.argv) > 1 else "signoff/llano_watch.toml"
    workers = min(len(BENCHES), os.cpu_count() or 1)
    start = time.monotonic()
    results = {}
    failures = []

    # Run the benches side by side, one core each
    print(f"sim: {len(BENCHES)} benches at tt on {workers} cores: {' '.join(BENCHES)}", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {pool.submit(run_bench, config, bench): bench for bench in BENCHES}
        for run in as_completed(runs):
            bench = runs[run]
            minutes = (time.monotonic() - start) / 60
            try:
                results[bench] = run.result()
            except BenchError as error:
                failures.append(bench)
                print(f"sim: {bench} FAILED after {minutes:.1f} min\n{error}", flush=True)
                continue
            done = len(results) + len(failures)
            print(f"sim: {bench} done after {minutes:.1f} min ({done} of {len(BENCHES)})", flush=True)
    if failures:
        sys.exit(f"sim: {len(failures)} benches failed: {' '.join(failures)}")

    # Print the typical figures
    print()
    print("llano-watch at tt (1.80 V, 27 C), extracted core, other blocks from their schematics")
    for bench in BENCHES:
        for name in FIGURES[bench]:
            print(f"  {bench + '.' + name:20s} {float(results[bench][name]):10.4g}")


if __name__ == "__main__":
    main()
