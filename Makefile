# llano-watch build, simulation and tests

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEM ?= xschem
SIGNOFF ?= signoff
CONFIG := signoff/llano_watch.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := llano_bias llano_ladder llano_cmp llano_por llano_dgl
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists sim test unit op clean

all: netlists build/seq/llano_seq.spice

include mk/seq.mk
include mk/flow.mk

# Netlist the leaf schematics
# xschem exits without a netlist when HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@echo "xschem: netlisting $<"
	@mkdir -p build/xschem $(HOME)/.xschem
	@test -f $(XSCHEMRC) || { echo "xschem: kit rc file not found: $(XSCHEMRC)" >&2; exit 1; }
	$(XSCHEM) -n -s -q -x -l build/xschem/$*.log --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem: no subcircuit in $@" >&2; exit 1; }

netlists: $(NETLISTS)

# Run the whole macro at typical
sim: all
	@$(PYTHON) tools/sim_summary.py $(CONFIG)

# Run the unit tests, the sequencer bench and the whole sign-off
unit:
	@echo "test: operating-point tool"
	$(PYTHON) -m pytest -q tools/tests

test: all unit seq-test
	@echo "test: signoff run $(CONFIG)"
	$(SIGNOFF) run $(CONFIG)

# Operating points at the three corners and at the low-rail case
op: all
	@for corner in tt ss_cold ff_hot; do \
	  echo "op: $$corner"; \
	  $(SIGNOFF) sim $(CONFIG) op --corner $$corner || exit 1; \
	done
	@echo "op: ss_cold at a 1.55 V rail"
	$(SIGNOFF) sim $(CONFIG) op --corner ss_cold --at vdd=1.55

clean:
	rm -rf build
