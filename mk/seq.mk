# Sequencer build and test

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys
IVERILOG ?= iverilog
VVP ?= vvp

SEQ_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_ROUTED := build/flow/results/sky130hd/llano_seq/base/6_final.v

.PHONY: seq-test

# Place and route with the stock flow
# The transistor-level model takes the routed netlist, with its clock tree and
# hold buffers: the bare synthesised netlist failed hold at ff_hot.
$(SEQ_ROUTED): rtl/llano_seq.sv flow/config.mk flow/constraint.sdc flow/run_flow.sh
	@echo "seq: placing and routing $<"
	bash flow/run_flow.sh

# Read the routed netlist against the kit's cells
# Yosys scripts cannot read PDK_ROOT, so the Liberty is linked to a fixed name.
build/seq/llano_seq.json: $(SEQ_ROUTED)
	@echo "seq: reading $<"
	@test -f $(SEQ_LIBERTY) || { echo "seq: Liberty not found: $(SEQ_LIBERTY)" >&2; exit 1; }
	@mkdir -p build/seq
	@ln -sfn $(SEQ_LIBERTY) build/seq/cells.lib
	TMPDIR=/tmp $(YOSYS) -q -l build/seq/yosys.log -p "read_liberty -lib build/seq/cells.lib; read_verilog $<; hierarchy -check -top llano_seq; write_json $@"

# Write the cell netlist
build/seq/llano_seq.spice: build/seq/llano_seq.json tools/seq_spice.py
	@echo "seq: writing $@"
	@test -f $(SEQ_KIT_SPICE) || { echo "seq: kit SPICE not found: $(SEQ_KIT_SPICE)" >&2; exit 1; }
	$(PYTHON) tools/seq_spice.py $< $(SEQ_KIT_SPICE) -o $@

# Run the RTL testbench
seq-test:
	bash tests/seq/bench.sh --check
