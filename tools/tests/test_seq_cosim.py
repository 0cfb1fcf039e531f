# Co-simulated sequencer view tests

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# Pin orders as in the kit's cell SPICE
KIT = """\
.subckt sky130_fd_sc_hd__clkdlybuf4s15_1 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
"""

DIRECTIONS = {
    "sky130_fd_sc_hd__clkdlybuf4s15_1": {"A": "input", "X": "output"},
    "sky130_fd_sc_hd__clkbuf_1": {"A": "input", "X": "output"},
    "sky130_fd_sc_hd__dlclkp_1": {"CLK": "input", "GATE": "input", "GCLK": "output"},
    "sky130_fd_sc_hd__dfrtp_1": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
    "sky130_fd_sc_hd__and2_1": {"A": "input", "B": "input", "X": "output"},
    "sky130_fd_sc_hd__inv_1": {"A": "input", "Y": "output"},
}

PORTS = {"clk": ("input", 2), "rst_n": ("input", 3), "pd": ("input", 4), "bias_ok": ("input", 5),
         "ref_ok": ("input", 6), "en": ("output", 7), "mask": ("output", 8)}


def tiny_netlist(clock_gate=True):
    """A sequencer in miniature, with the clock gate on the clock pin or behind a buffer."""
    cells = {
        "input1": ("clkdlybuf4s15_1", {"A": 3, "X": 10}),
        "input2": ("clkdlybuf4s15_1", {"A": 4, "X": 11}),
        "input3": ("clkdlybuf4s15_1", {"A": 5, "X": 12}),
        "input4": ("clkdlybuf4s15_1", {"A": 6, "X": 13}),
        "both": ("and2_1", {"A": 12, "B": 13, "X": 14}),
        "state": ("dfrtp_1", {"CLK": 15, "D": 14, "RESET_B": 10, "Q": 16}),
        "sample": ("dfrtp_1", {"CLK": 15, "D": 11, "RESET_B": 10, "Q": 17}),
        "hold": ("inv_1", {"A": 17, "Y": 18}),
        "output1": ("clkdlybuf4s15_1", {"A": 16, "X": 7}),
        "output2": ("clkdlybuf4s15_1", {"A": 18, "X": 8}),
    }
    if clock_gate:
        cells["clock_gate"] = ("dlclkp_1", {"CLK": 2, "GATE": 16, "GCLK": 15})
    else:
        cells["clkbuf_0"] = ("clkbuf_1", {"A": 2, "X": 15})
    modules = {
        "llano_seq": {
            "ports": {name: {"direction": direction, "bits": [bit]} for name, (direction, bit) in PORTS.items()},
            "cells": {name: {"type": f"sky130_fd_sc_hd__{kind}", "connections": {pin: [bit] for pin, bit in pins.items()}}
                      for name, (kind, pins) in cells.items()},
            "netnames": {"gclk": {"bits": [15]}, "state": {"bits": [16]}, "sample": {"bits": [17]},
                         "reset": {"bits": [10]}, "\\both[0]": {"bits": [14]}},
        }
    }
    for kind, pins in DIRECTIONS.items():
        modules[kind] = {"ports": {pin: {"direction": direction, "bits": [99]} for pin, direction in pins.items()}}
    return {"modules": modules}


def generate(tmp_path, design):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    source = tmp_path / "seq.json"
    source.write_text(design if isinstance(design, str) else json.dumps(design))
    return subprocess.run([sys.executable, str(TOOLS / "seq_cosim.py"), str(source), str(kit),
                           "-o", str(tmp_path / "view.spice"), "--verilog", str(tmp_path / "view.v"),
                           "--retain", "0.55"], capture_output=True, text=True)


def pin_cells(spice):
    return {line.split()[0][1:]: line.split()[-1] for line in spice.splitlines() if line.startswith("X")}


def test_clock_gate_on_clock_pin(tmp_path):
    print("seq_cosim: tiny netlist with the clock gate at the clock pin")
    done = generate(tmp_path, tiny_netlist())
    assert done.returncode == 0, done.stderr
    spice = (tmp_path / "view.spice").read_text()

    # Pin cells by connectivity
    assert pin_cells(spice) == {"clock_gate": "sky130_fd_sc_hd__dlclkp_1", "input1": "sky130_fd_sc_hd__clkdlybuf4s15_1",
                                "input2": "sky130_fd_sc_hd__clkdlybuf4s15_1", "input3": "sky130_fd_sc_hd__clkdlybuf4s15_1",
                                "input4": "sky130_fd_sc_hd__clkdlybuf4s15_1", "output1": "sky130_fd_sc_hd__clkdlybuf4s15_1",
                                "output2": "sky130_fd_sc_hd__clkdlybuf4s15_1"}
    assert "Xclock_gate clk state vss vss vccd vccd gclk sky130_fd_sc_hd__dlclkp_1" in spice
    assert ".subckt llano_seq_cosim vccd vss clk rst_n pd bias_ok ref_ok en mask" in spice

    # Crossings: the gate's output into the logic, its GATE input back out
    logic = re.search(r"^alogic \[(.*?)\] \[(.*?)\] cosim_logic", spice, re.M)
    assert logic[1].split() == ["power", "released", "d_reset", "d_n11", "d_n12", "d_n13", "d_gclk"]
    assert "areleased [%vd(rst_n half)] [released] cosim_input" in spice
    assert logic[2].split() == ["d_state", "d_n18", "d_unknown"]
    assert "%vd(gclk half)" in spice and "%vd(reset half)" in spice
    assert "bstate state vss v = v(u_state) * v(vccd, vss)" in spice
    assert "in_low=0.55 in_high=0.55" in spice

    # Logic with power pins on the monitor's bit
    verilog = (tmp_path / "view.v").read_text()
    assert "`timescale 1ns / 1ps" in verilog
    assert "sky130_fd_sc_hd__and2_1 u_both (.A(n12), .B(n13), .X(both_0), .VGND(1'b0), .VNB(1'b0), .VPB(power), .VPWR(power));" in verilog
    assert "dlclkp" not in verilog and "clkdlybuf" not in verilog
    assert "output wire state" in verilog and "input wire gclk" in verilog


def test_clock_buffer_on_clock_pin(tmp_path):
    print("seq_cosim: tiny netlist with a clock buffer at the clock pin")
    done = generate(tmp_path, tiny_netlist(clock_gate=False))
    assert done.returncode == 0, done.stderr
    spice = (tmp_path / "view.spice").read_text()
    assert pin_cells(spice)["clkbuf_0"] == "sky130_fd_sc_hd__clkbuf_1"
    logic = re.search(r"^alogic \[(.*?)\] \[(.*?)\] cosim_logic", spice, re.M)
    assert "d_gclk" in logic[1].split()
    assert logic[2].split() == ["d_state", "d_n18", "d_unknown"]


@pytest.mark.parametrize("damage, message", [
    (lambda design: "{\"modules\": {\"llano_seq\": ", "cannot read"),
    (lambda design: design["modules"].pop("llano_seq") and design, "module llano_seq not found"),
    (lambda design: design["modules"]["llano_seq"]["ports"].pop("mask") and design, "do not match"),
    (lambda design: design["modules"]["llano_seq"]["cells"].pop("output2") and design, "output mask has no driving cell"),
    (lambda design: design["modules"]["llano_seq"]["cells"]["both"]["connections"].pop("B") and design, "input B of"),
    (lambda design: design["modules"]["llano_seq"]["cells"]["both"].update(type="sky130_fd_sc_hd__nokit_1") or design,
     "not in the kit's SPICE"),
])
def test_garbled_input_fails(tmp_path, damage, message):
    print(f"seq_cosim: damaged netlist, expecting '{message}'")
    done = generate(tmp_path, damage(tiny_netlist()))
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "view.spice").exists()


def test_missing_input_fails(tmp_path):
    print("seq_cosim: missing netlist")
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    done = subprocess.run([sys.executable, str(TOOLS / "seq_cosim.py"), str(tmp_path / "absent.json"), str(kit),
                           "-o", str(tmp_path / "view.spice"), "--verilog", str(tmp_path / "view.v"), "--retain", "0.55"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "cannot read" in done.stderr


BENCH = """\
`timescale 1ns / 1ps
module bench;
  reg power = 1, released = 1, reset = 0, sample = 0, running = 1, gclk = 0, one = 1;
  wire state, held, unknown;
  llano_seq_logic dut (.power(power), .released(released), .reset(reset), .n11(sample), .n12(one), .n13(one), .gclk(gclk),
                       .state(state), .n18(held), .unknown(unknown));
  always #50 gclk = running ? ~gclk : 1'b0;
  initial begin
    #120 reset = 1;
    #200 $display("reset %b %b %b", state, held, unknown);
    running = 0;
    power = 0;
    #200 $display("unpowered %b %b %b", state, held, unknown);
    power = 1; reset = 1;
    #40 $display("powered %b %b %b", state, held, unknown);
    #200 $display("still %b %b %b", state, held, unknown);
    released = 0;
    #10 $display("reset_low %b %b %b", state, held, unknown);
    reset = 0;
    #200 $display("cleared %b %b %b", state, held, unknown);
    $finish;
  end
endmodule
"""


def test_monitor_sets_flops_unknown(tmp_path):
    print("seq_cosim: logic in Icarus through a loss of power")
    assert generate(tmp_path, tiny_netlist()).returncode == 0
    (tmp_path / "bench.v").write_text(BENCH)
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2005", "-s", "bench", "-o", str(image), str(tmp_path / "view.v"), str(tmp_path / "bench.v"),
                    str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")], check=True)
    shown = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    states = dict(line.split(" ", 1) for line in shown.splitlines() if " " in line)

    # Clocked in, lost without power, kept unknown until a reset
    assert states["reset"] == "1 1 0"
    assert states["unpowered"] == "x x 0"
    assert states["powered"] == "x x 0"
    assert states["still"] == "x x 1"
    assert states["reset_low"] == "x x 0"
    assert states["cleared"] == "0 1 0"
