#!/usr/bin/env python3
"""Co-simulated sequencer view."""

import argparse
import json
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from seq_spice import POWER, PINS, SUPPLIES, TOP, natural_key, node_name, read_kit_ports  # noqa: E402

VIEW = f"{TOP}_cosim"
LOGIC = f"{TOP}_logic"
INPUTS = ["clk", "rst_n", "pd", "bias_ok", "ref_ok"]
OUTPUTS = ["en", "mask"]


class ViewError(Exception):
    pass


def load_module(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except (OSError, ValueError) as error:
        raise ViewError(f"cannot read {path}: {error}")
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise ViewError(f"{path} is not a Yosys JSON netlist")
    module = design["modules"].get(TOP)
    if module is None:
        raise ViewError(f"module {TOP} not found in {path}")
    return design, module


def check_ports(module):
    ports = module.get("ports", {})
    if sorted(ports) != sorted(PINS):
        raise ViewError(f"ports {sorted(ports)} do not match {PINS}")
    bits = {}
    for name in PINS:
        port = ports[name]
        expected = "input" if name in INPUTS else "output"
        if port.get("direction") != expected:
            raise ViewError(f"port {name} is {port.get('direction')}, expected {expected}")
        if len(port["bits"]) != 1 or not isinstance(port["bits"][0], int):
            raise ViewError(f"port {name} must be one bit on a net, not {port['bits']!r}")
        if port["bits"][0] in bits.values():
            raise ViewError(f"port {name} shares its net with another port")
        bits[name] = port["bits"][0]
    return bits


def name_nets(module, port_bits):
    """Give every net a node name that both SPICE and Verilog accept."""
    names = {bit: name for name, bit in port_bits.items()}
    used = set(SUPPLIES) | set(PINS) | {"power", "released", "unknown", "undefined", "half"}
    for name, net in sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            base = f"n{bit}" if net.get("hide_name") else node_name(name)
            if len(net["bits"]) > 1:
                base = f"{base}_{index}"
            candidate = base if base not in used else f"{base}_n{bit}"
            if candidate in used:
                raise ViewError(f"cannot give net {name} a unique node name")
            names[bit] = candidate
            used.add(candidate)
    return names


def read_cells(design, module, kit_ports):
    """Return each cell's pins as (pin, direction, bit), supplies left out."""
    cells = {}
    for instance, cell in sorted(module.get("cells", {}).items(), key=lambda item: natural_key(item[0])):
        kind = cell.get("type")
        if kind not in kit_ports:
            raise ViewError(f"cell {kind} ({instance}) is not in the kit's SPICE")
        library_cell = design["modules"].get(kind)
        if library_cell is None:
            raise ViewError(f"cell {kind} ({instance}) has no blackbox, read the Liberty with read_liberty -lib")
        directions = {pin: port["direction"] for pin, port in library_cell["ports"].items()}
        pins = []
        for pin, bits in cell.get("connections", {}).items():
            if pin not in kit_ports[kind]:
                raise ViewError(f"pin {pin} of {kind} ({instance}) is not in the kit's SPICE")
            if pin in POWER:
                continue
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise ViewError(f"pin {pin} of {kind} ({instance}) cannot be mapped: {bits!r}")
            pins.append((pin, directions.get(pin), bits[0]))
        for pin in kit_ports[kind]:
            if pin in POWER or any(pin == used for used, _, _ in pins):
                continue
            if directions.get(pin) != "output":
                raise ViewError(f"input {pin} of {kind} ({instance}) is not connected")
        cells[instance] = (kind, pins)
    return cells


def split(cells, port_bits):
    """Pick the pin cells by connectivity and find the nets that cross."""
    drivers = {}
    loads = {}
    for instance, (_, pins) in cells.items():
        for pin, direction, bit in pins:
            if direction == "output":
                if bit in drivers:
                    raise ViewError(f"net {bit} is driven by {drivers[bit]} and {instance}")
                drivers[bit] = instance
            else:
                loads.setdefault(bit, []).append(instance)

    # Take the cells on each pin
    analog = set()
    for name in INPUTS:
        bit = port_bits[name]
        if bit in drivers:
            raise ViewError(f"input {name} is driven by {drivers[bit]}")
        if not loads.get(bit):
            raise ViewError(f"input {name} drives no cell")
        analog.update(loads[bit])
    for name in OUTPUTS:
        bit = port_bits[name]
        if bit not in drivers:
            raise ViewError(f"output {name} has no driving cell")
        analog.add(drivers[bit])

    # Sort the nets that the pin cells touch
    ports = set(port_bits.values())
    to_logic = set()
    from_logic = set()
    for instance in analog:
        for pin, direction, bit in cells[instance][1]:
            if direction == "output" or bit in ports:
                if any(load not in analog for load in loads.get(bit, [])):
                    to_logic.add(bit)
            elif bit not in drivers:
                raise ViewError(f"net {bit} into {instance} has no driver")
            elif drivers[bit] not in analog:
                from_logic.add(bit)
    for bit in ports:
        if any(load not in analog for load in loads.get(bit, [])):
            to_logic.add(bit)
    return analog, sorted(to_logic), sorted(from_logic)


def write_verilog(path, cells, analog, names, to_logic, from_logic, kit_ports, source):
    inputs = ["power", "released"] + [names[bit] for bit in to_logic]
    outputs = [names[bit] for bit in from_logic] + ["unknown"]
    boundary = set(to_logic) | set(from_logic)
    wires = sorted({names[bit] for instance, (_, pins) in cells.items() if instance not in analog
                    for _, _, bit in pins if bit not in boundary}, key=natural_key)

    lines = [
        f"// {LOGIC}, generated by tools/seq_cosim.py from {source}, do not edit",
        "",
        "// Kit models with power pins; the flops take one unit of delay so that",
        "// the zero-delay clock tree cannot race their data.",
        "`define USE_POWER_PINS",
        "`define FUNCTIONAL",
        "`define UNIT_DELAY #1",
        "`timescale 1ns / 1ps",
        "",
        f"module {LOGIC} (",
        ",\n".join([f"    input wire {name}" for name in inputs] + [f"    output wire {name}" for name in outputs]),
        ");",
    ]
    lines += [f"  wire {name};" for name in wires]
    lines.append("")

    # Instantiate the logic cells
    count = 0
    labels = set()
    for instance, (kind, pins) in cells.items():
        if instance in analog:
            continue
        if not pins:
            print(f"seq_cosim: leaving out {instance} ({kind}), which has no signal pin")
            continue
        connections = [f".{pin}({names[bit]})" for pin, _, bit in pins]
        for pin in kit_ports[kind]:
            if pin in POWER:
                level = "power" if POWER[pin] == "vccd" else "1'b0"
                connections.append(f".{pin}({level})")
        label = f"u_{node_name(instance)}"
        if label in labels or label in set(names.values()):
            raise ViewError(f"cannot give cell {instance} a unique instance name")
        labels.add(label)
        lines.append(f"  {kind} {label} ({', '.join(connections)});")
        count += 1

    # Flag unknown outputs while powered and out of reset
    # The flag waits 100 ns, one clock period, because a reset takes a few unit delays to clear the flops.
    # It reads rst_n at the port, because at ss_cold the pin cell passes a low rst_n as a high level
    # until the rail is near 0.7 V, and the unknown state that this leaves is harmless while rst_n is low.
    watched = " ".join(["{"] + [", ".join(outputs[:-1])] + ["}"])
    lines += [
        "",
        f"  wire undefined = power & released & ((^{watched}) === 1'bx);",
        "  assign #(100, 0) unknown = undefined;",
        "endmodule",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return inputs, outputs, count


def spice_pins(kind, pins, kit_ports, names, instance):
    connected = {pin: bit for pin, _, bit in pins}
    nodes = []
    for pin in kit_ports[kind]:
        if pin in POWER:
            nodes.append(POWER[pin])
        elif pin in connected:
            nodes.append(names[connected[pin]])
        else:
            nodes.append(f"nc_{node_name(instance)}_{pin.lower()}")
    return nodes


def write_spice(path, cells, analog, names, to_logic, from_logic, kit_ports, options, source):
    lines = [
        f"* {VIEW}, generated by tools/seq_cosim.py, do not edit",
        f"* from {source}, with the pin order of each cell from {options.kit}",
        "",
        f".subckt {VIEW} {' '.join(SUPPLIES + PINS)}",
        "",
        "* pin cells",
    ]
    for instance in sorted(analog, key=natural_key):
        kind, pins = cells[instance]
        lines.append(f"X{node_name(instance)} {' '.join(spice_pins(kind, pins, kit_ports, names, instance))} {kind}")

    # Monitor and half rail
    lines += [
        "",
        "* supply monitor",
        f"* The flops lose their state under {options.retain} V, so the logic is unpowered there.",
        "amonitor [%vd(vccd vss)] [power] cosim_monitor",
        f".model cosim_monitor adc_bridge in_low={options.retain} in_high={options.retain}"
        f" rise_delay={options.delay} fall_delay={options.delay}",
        "",
        "* half rail",
        "bhalf half vss v = 0.5 * v(vccd, vss)",
        "",
        "* inputs against half the rail",
    ]
    sensed = " ".join(f"%vd({names[bit]} half)" for bit in to_logic)
    digital_in = " ".join(f"d_{names[bit]}" for bit in to_logic)
    lines += [
        f"ainputs [{sensed}] [{digital_in}] cosim_input",
        "areleased [%vd(rst_n half)] [released] cosim_input",
        f".model cosim_input adc_bridge in_low=0 in_high=0 rise_delay={options.delay} fall_delay={options.delay}",
        "",
        "* gate-level netlist in Icarus",
    ]
    digital_out = " ".join(f"d_{names[bit]}" for bit in from_logic)
    lines += [
        "* The includer gives the model cosim_logic, because only a deck reaches the project's root.",
        f"alogic [power released {digital_in}] [{digital_out} d_unknown] cosim_logic",
        "",
        "* outputs scaled to the rail",
        "* An unknown leaves at half the rail. The flag unknown is 1 V while an output stays unknown",
        "* with the logic powered and rst_n high at the port.",
    ]
    levels = " ".join(f"u_{names[bit]}" for bit in from_logic)
    lines += [
        f"aoutputs [{digital_out} d_unknown] [{levels} unknown] cosim_output",
        f".model cosim_output dac_bridge out_low=0 out_high=1 out_undef=0.5"
        f" t_rise={options.edge} t_fall={options.edge} input_load=1e-15",
    ]
    for bit in from_logic:
        lines.append(f"b{names[bit]} {names[bit]} vss v = v(u_{names[bit]}) * v(vccd, vss)")
    lines += ["", f".ends {VIEW}", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def build(options):
    kit_ports = read_kit_ports(options.kit)
    design, module = load_module(options.json)
    port_bits = check_ports(module)
    names = name_nets(module, port_bits)
    cells = read_cells(design, module, kit_ports)

    # Name the nets that no netname covers
    used = set(names.values())
    for _, pins in cells.values():
        for _, _, bit in pins:
            if bit not in names:
                if f"n{bit}" in used:
                    raise ViewError(f"cannot give net {bit} a unique node name")
                names[bit] = f"n{bit}"
                used.add(names[bit])
    analog, to_logic, from_logic = split(cells, port_bits)
    if not to_logic or not from_logic:
        raise ViewError("the logic has no input or no output across the pin cells")

    source = module.get("attributes", {}).get("src", "").split(":")[0] or options.json
    inputs, outputs, count = write_verilog(options.verilog, cells, analog, names, to_logic, from_logic,
                                           kit_ports, source)
    write_spice(options.output, cells, analog, names, to_logic, from_logic, kit_ports, options, source)

    # Report the split
    for kind, number in sorted(Counter(cells[instance][0] for instance in analog).items()):
        print(f"seq_cosim: pin cell {number:2d} {kind}")
    print(f"seq_cosim: logic inputs {' '.join(inputs)}")
    print(f"seq_cosim: logic outputs {' '.join(outputs)}")
    print(f"seq_cosim: wrote {options.output}, {len(analog)} pin cells")
    print(f"seq_cosim: wrote {options.verilog}, {count} logic cells")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("kit", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("-o", "--output", required=True, help="SPICE view")
    parser.add_argument("--verilog", required=True, help="gate-level netlist for Icarus")
    parser.add_argument("--retain", type=float, required=True, help="rail under which the flops lose their state, V")
    parser.add_argument("--delay", default="10p", help="bridge delay")
    parser.add_argument("--edge", default="100p", help="output edge")
    options = parser.parse_args(arguments)
    if not 0 < options.retain < 1.8:
        parser.error(f"retention level {options.retain} V is outside the rail")
    try:
        build(options)
    except ViewError as error:
        sys.exit(f"seq_cosim: error: {error}")


if __name__ == "__main__":
    main()
