#!/usr/bin/env python3
"""Sequencer netlist to SPICE."""

import argparse
import json
import re
import sys
from collections import Counter

TOP = "llano_seq"
SUPPLIES = ["vccd", "vss"]
PINS = ["clk", "rst_n", "pd", "bias_ok", "ref_ok", "en", "mask"]
POWER = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vss", "VNB": "vss"}


def fail(message):
    sys.exit(f"seq_spice: error: {message}")


def read_kit_ports(path):
    """Return the pin order of every .subckt in the kit's cell SPICE."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read kit SPICE: {error}")

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)

    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        fail(f"no .subckt lines in {path}")
    return ports


def node_name(name):
    node = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")

    # Prefix numeric names, which a SPICE reader may take for ground or a number
    return "n" + node if node[:1].isdigit() else node


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("kit", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    kit_ports = read_kit_ports(args.kit)

    # Load the top module
    try:
        with open(args.json) as handle:
            design = json.load(handle)
    except (OSError, ValueError) as error:
        fail(f"cannot read {args.json}: {error}")
    module = design.get("modules", {}).get(TOP)
    if module is None:
        fail(f"module {TOP} not found in {args.json}")

    # Check the interface
    ports = module["ports"]
    if sorted(ports) != sorted(PINS):
        fail(f"ports {sorted(ports)} do not match {PINS}")
    for name, port in ports.items():
        if len(port["bits"]) != 1:
            fail(f"port {name} is {len(port['bits'])} bits wide, expected 1")

    # Name the nets
    names = {}
    used = set(SUPPLIES)
    for name in PINS:
        bit = ports[name]["bits"][0]
        if not isinstance(bit, int):
            fail(f"port {name} is tied to constant {bit!r}, tie it with a conb cell")
        if bit in names:
            fail(f"ports {names[bit]} and {name} share one net, insert a buffer (insbuf)")
        names[bit] = name
        used.add(name)
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            base = node_name(name) if not net.get("hide_name") else f"n{bit}"
            if len(net["bits"]) > 1:
                base = f"{base}_{index}"
            candidate = base if base not in used else f"{base}_n{bit}"
            if candidate in used:
                fail(f"cannot give net {name} a unique node name")
            names[bit] = candidate
            used.add(candidate)

    # Write one instance a cell
    lines = []
    drivers = {}
    for instance, cell in sorted(module["cells"].items(), key=lambda item: natural_key(item[0])):
        kind = cell["type"]
        if kind not in kit_ports:
            fail(f"cell {kind} ({instance}) is not in the kit's SPICE")
        # Unconnected pins are missing from the instance, so take directions from the cell's blackbox.
        library_cell = design["modules"].get(kind)
        if library_cell is None:
            fail(f"cell {kind} ({instance}) has no blackbox in {args.json}, read the Liberty with read_liberty -lib")
        directions = {pin: port["direction"] for pin, port in library_cell["ports"].items()}
        connections = cell["connections"]
        for pin in connections:
            if pin not in kit_ports[kind]:
                fail(f"pin {pin} of {kind} ({instance}) is not in the kit's SPICE")

        nodes = []
        for pin in kit_ports[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = connections.get(pin, [])
            if not bits:
                if pin not in directions:
                    fail(f"pin {pin} of {kind} ({instance}) is neither a known supply nor a cell port")
                if directions[pin] != "output":
                    fail(f"input {pin} of {kind} ({instance}) is not connected")
                nodes.append(f"nc_{node_name(instance)}_{pin.lower()}")
                continue
            if len(bits) != 1 or not isinstance(bits[0], int):
                fail(f"pin {pin} of {kind} ({instance}) cannot be mapped: {bits!r}")
            bit = bits[0]
            if directions.get(pin) == "output":
                if bit in drivers:
                    fail(f"net {names[bit]} is driven by {drivers[bit]} and {instance}")
                drivers[bit] = instance
            if bit not in names:
                fail(f"pin {pin} of {kind} ({instance}) is on net {bit}, which has no name")
            nodes.append(names[bit])

        lines.append(f"X{node_name(instance)} {' '.join(nodes)} {kind}")

    # Check the ports are driven
    for name in PINS:
        bit = ports[name]["bits"][0]
        driven = bit in drivers
        if ports[name]["direction"] == "output" and not driven:
            fail(f"output {name} has no driving cell")
        if ports[name]["direction"] == "input" and driven:
            fail(f"input {name} is driven by {drivers[bit]}")

    # Name the sources in the header
    source = module.get("attributes", {}).get("src", "").split(":")[0] or "unknown RTL"
    header = [
        f"* {TOP}, generated by tools/seq_spice.py, do not edit",
        f"* from {args.json}, read from {source}",
        f"* with the pin order of each cell from {args.kit}",
        "",
        f".subckt {TOP} {' '.join(SUPPLIES + PINS)}",
    ]
    for kind, count in sorted(Counter(line.split()[-1] for line in lines).items()):
        print(f"seq_spice: {count:4d} {kind}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(header + lines + [f".ends {TOP}", ""]))
    print(f"seq_spice: wrote {args.output}, {len(lines)} cells")


if __name__ == "__main__":
    main()
