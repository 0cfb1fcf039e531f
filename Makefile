# llano-watch build, simulation and tests

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEM ?= xschem
SIGNOFF ?= signoff
CONFIG := signoff/llano_watch.toml
CORE_CONFIG := signoff/llano_core.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := llano_bias llano_ladder llano_cmp llano_por llano_lock llano_dgl
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
DRAWN := llano_bias llano_cmp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC ?= magic
KLAYOUT ?= klayout

.PHONY: ipd model por-rates plots all netlists lvs-netlists layout layout-png sim test unit op clean

all: netlists lvs-netlists layout build/seq/llano_seq.spice cosim

include mk/seq.mk
include mk/flow.mk
include mk/crossings.mk
include mk/cosim.mk

# Netlist a leaf schematic into folder $(1) with the extra xschem settings $(2)
# xschem exits without a netlist when HOME has no .xschem folder.
define netlist
	@mkdir -p $(1) $(HOME)/.xschem
	@test -f $(XSCHEMRC) || { echo "xschem: kit rc file not found: $(XSCHEMRC)" >&2; exit 1; }
	$(XSCHEM) -n -s -q -x -l $(1)/$*.log --rcfile $(XSCHEMRC) --tcl '$(2)set top_is_subckt 1; set undo_type memory' -o $(1) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem: no subcircuit in $@" >&2; exit 1; }
endef

# Netlist the leaves for simulation, with their estimated wire loads
build/xschem/%.spice: xschem/%.sch
	@echo "xschem: netlisting $<"
	$(call netlist,build/xschem,)

netlists: $(NETLISTS)

# Netlist the drawn leaves for LVS
# Wire loads carry lvs_ignore=open, so this netlist leaves them out.
build/lvs/%.spice: xschem/%.sch
	@echo "xschem: LVS netlist of $<"
	$(call netlist,build/lvs,set lvs_ignore 1; )
	@! grep -q '^CW' $@ || { echo "xschem: wire load left in $@" >&2; exit 1; }

# Join the core's level and its leaves as the schematic that LVS compares
build/lvs/llano_core.spice: spice/llano_core.spice $(DRAWN:%=build/lvs/%.spice)
	@echo "lvs: writing $@"
	cat $^ > $@

lvs-netlists: build/lvs/llano_core.spice

# Draw the core in Magic
build/layout/llano_core.gds: layout/llano_core.tcl
	@echo "magic: drawing llano_core"
	@mkdir -p build/layout
	@test -f $(MAGICRC) || { echo "magic: kit rc file not found: $(MAGICRC)" >&2; exit 1; }
	rm -f build/layout/*.mag $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/llano_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log >&2; exit 1; }
	@test -s $@ || { echo "magic: no GDS written, see build/layout/magic.log" >&2; exit 1; }

layout: build/layout/llano_core.gds

# Plot the layout for the documents
doc/llano_core_layout.png: build/layout/llano_core.gds tools/layout_png.py
	@echo "klayout: plotting $<"
	$(KLAYOUT) -zz -r tools/layout_png.py -rd gds=$< -rd png=$@

layout-png: doc/llano_core_layout.png

# Run the whole macro at typical
sim: all
	@$(PYTHON) tools/sim_summary.py $(CONFIG)

# Run the unit tests, the sequencer bench and the whole sign-off of both configurations
unit:
	@echo "test: unit tests of the tools"
	$(PYTHON) -m pytest -q tools/tests

# Sign off the drawn core beside the macro, so the macro's longest runs start at once
# The core's report is printed after the macro's, and either failure fails the target.
test: all unit seq-test
	@echo "test: signoff run $(CORE_CONFIG) in the background, log in build/signoff_core.log"
	@echo "test: signoff run $(CONFIG)"
	@$(SIGNOFF) run $(CORE_CONFIG) > build/signoff_core.log 2>&1 & core=$$!; \
	  $(SIGNOFF) run $(CONFIG); macro=$$?; \
	  wait $$core; core_status=$$?; \
	  echo "test: signoff run $(CORE_CONFIG)"; cat build/signoff_core.log; \
	  [ $$macro -eq 0 ] && [ $$core_status -eq 0 ]

# Operating points at the three corners and at the low-rail case
# Each run prints the margins of the schematic and the extracted core side by side.
op: all
	@for run in tt ss_cold ff_hot ss_cold:vdd=1.55; do \
	  corner=$${run%%:*}; at=$${run#$$corner}; out=build/op/$$(echo $$run | tr ":=" "__"); \
	  echo "op: $$corner$$at"; \
	  $(SIGNOFF) sim $(CONFIG) op --corner $$corner $${at:+--at $${at#:}} --out $$out || exit 1; \
	  sed -n '/margins in mV/,$$p' $$out/spec/op/*/command.log; \
	done

# Power-down current of each block and each supply pin at the three corners
ipd: all
	@for corner in tt ss_cold ff_hot; do \
	  echo "ipd: $$corner"; \
	  $(SIGNOFF) sim $(CONFIG) ipd --corner $$corner --out build/ipd/$$corner || exit 1; \
	done

# Real-number model against the transistors at the three corners
model: all
	@for corner in tt ss_cold ff_hot; do \
	  echo "model: $$corner"; \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/model/$$corner || exit 1; \
	done

# POR re-arm rail against the fall rate, and short droops, at the three corners
por-rates: all
	@for corner in tt ss_cold ff_hot; do \
	  echo "por-rates: $$corner"; \
	  $(SIGNOFF) sim benches/por_rates.toml por_rates --corner $$corner --out build/por_rates/$$corner || exit 1; \
	done

# Datasheet plots in doc/, outside CI: the trip bench's every sample at the three
# corners, a sag and a wake of the whole macro at tt, and the front end's supply current
# The trip bench alone is 93 runs of about 26 s, so each call takes three cores.
plots: all
	@echo "plots: trip bench, 30 samples and the nominal at each corner"
	$(SIGNOFF) sim benches/plots.toml trip -j3 --out build/plots/trip
	@echo "plots: sag and wake at tt, supply current at each corner"
	$(SIGNOFF) sim benches/plots.toml plot_sag plot_wake plot_current -j3 --out build/plots/decks
	$(PYTHON) tools/datasheet_plots.py trip build/plots/trip doc/plot_trip.png
	$(PYTHON) tools/datasheet_plots.py sag build/plots/decks doc/plot_sag.png
	$(PYTHON) tools/datasheet_plots.py wake build/plots/decks doc/plot_wake.png
	$(PYTHON) tools/datasheet_plots.py current build/plots/decks doc/plot_current.png

clean:
	rm -rf build
