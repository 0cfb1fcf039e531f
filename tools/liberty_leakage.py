#!/usr/bin/env python3
"""Liberty leakage of the sequencer's cells."""

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

CELL_PREFIX = "sky130_fd_sc_hd__"
POWER_UNITS = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0}
LIBERTY_NAME = re.compile(r"^sky130_fd_sc_hd__(\w\w)_(n?)(\d+)C_(\d)v(\d+)\.lib$")


class LeakageError(Exception):
    pass


def count_cells(netlist_text):
    """Count the kit cells instantiated in a SPICE netlist."""
    counts = Counter()
    for line in re.sub(r"\n\+", " ", netlist_text).splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        cells = [word for word in words[1:] if word.startswith(CELL_PREFIX) and "=" not in word]
        if len(cells) != 1:
            raise LeakageError(f"cannot tell the cell of: {line.strip()}")
        counts[cells[0]] += 1
    if not counts:
        raise LeakageError("no kit cells in the netlist")
    return counts


def read_liberty(text):
    """Return the nominal voltage, and each cell's leakage power in watts."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?(\w+)"?\s*;', text)
    if not unit or unit.group(1) not in POWER_UNITS:
        raise LeakageError("no known leakage_power_unit")
    voltage = re.search(r"nom_voltage\s*:\s*([0-9.eE+-]+)\s*;", text)
    if not voltage:
        raise LeakageError("no nom_voltage")
    scale = POWER_UNITS[unit.group(1)]

    # Take the first cell_leakage_power after each cell header
    leakage = {}
    cell = None
    for line in text.splitlines():
        header = re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line)
        if header:
            cell = header.group(1)
            continue
        value = re.match(r"\s*cell_leakage_power\s*:\s*([0-9.eE+-]+)\s*;", line)
        if value and cell and cell not in leakage:
            leakage[cell] = float(value.group(1)) * scale
    return float(voltage.group(1)), leakage


def liberty_conditions(name):
    """Return (process, temperature, voltage) from a kit Liberty file name, or None."""
    match = LIBERTY_NAME.match(name)
    if not match:
        return None
    process, minus, degrees, volts, hundredths = match.groups()
    temperature = -int(degrees) if minus else int(degrees)
    return process, temperature, float(f"{volts}.{hundredths}")


def nearest_liberty(names, process, temperature, voltage):
    """Pick the Liberty of the same process nearest in temperature, then in voltage."""
    candidates = []
    for name in names:
        conditions = liberty_conditions(name)
        if conditions and conditions[0] == process:
            candidates.append((abs(conditions[1] - temperature), abs(conditions[2] - voltage), name))
    if not candidates:
        raise LeakageError(f"no Liberty of process {process}")
    return min(candidates)[2]


def leakage_na(counts, voltage, leakage):
    """Sum the leakage current of the counted cells in nA."""
    missing = sorted(cell for cell in counts if cell not in leakage)
    if missing:
        raise LeakageError(f"no leakage in the Liberty for {', '.join(missing)}")
    return sum(count * leakage[cell] for cell, count in counts.items()) / voltage * 1e9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the sequencer's cell netlist")
    parser.add_argument("--liberty-dir", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib"))
    args = parser.parse_args()

    # Read the corner that sign-off sets
    try:
        process = os.environ["SIGNOFF_PROCESS"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        voltage = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"liberty_leakage: no corner from sign-off: {error}")

    try:
        names = sorted(path.name for path in Path(args.liberty_dir).glob("*.lib"))
        liberty = nearest_liberty(names, process, temperature, voltage)
        print(f"liberty_leakage: {liberty} for {process}, {temperature:g} C, {voltage:g} V")
        counts = count_cells(Path(args.netlist).read_text())
        nominal, leakage = read_liberty((Path(args.liberty_dir) / liberty).read_text())
        total = leakage_na(counts, nominal, leakage)
    except (OSError, LeakageError) as error:
        sys.exit(f"liberty_leakage: error: {error}")
    print(f"liberty_leakage: {sum(counts.values())} cells of {len(counts)} kinds")
    print(f"liberty_leak_na = {total:.6g}")


if __name__ == "__main__":
    main()
