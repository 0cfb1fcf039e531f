#!/usr/bin/env python3
"""Figures of the two sequencer views side by side."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class ViewsError(Exception):
    pass


def figures(path):
    """Every 'name = number' line of a run log, in order, by name."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ViewsError(f"cannot read {path}: {error}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    if "errors" not in found:
        raise ViewsError(f"{path} holds no errors figure, so its run did not finish")
    return found


def table(cosim, routed):
    """Rows of name, co-simulated values, transistor values and whether they differ."""
    rows = []
    for name in list(dict.fromkeys([*cosim, *routed])):
        left, right = cosim.get(name), routed.get(name)
        differ = left is None or right is None or len(left) != len(right)
        shown = [" ".join(f"{value:.4g}" for value in values) if values else "-" for values in (left, right)]
        rows.append((name, *shown, differ))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of signoff sim")
    parser.add_argument("benches", nargs="+", help="pairs of co-simulated and transistor benches, as cosim:routed")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(arguments)

    try:
        for pair in options.benches:
            if pair.count(":") != 1:
                raise ViewsError(f"{pair} is not a pair cosim:routed")
            names = pair.split(":")
            logs = [Path(options.folder, "spec", name, options.corner, "run.log") for name in names]
            print(f"views: {names[0]} against {names[1]} at {options.corner}")
            print(f"{'figure':<18} {'co-simulated':<28} {'transistors':<28}")
            for name, left, right, differ in table(*map(figures, logs)):
                print(f"{name:<18} {left:<28} {right:<28}{'  (one view only)' if differ else ''}")
            print()
    except ViewsError as error:
        sys.exit(f"views: error: {error}")


if __name__ == "__main__":
    main()
