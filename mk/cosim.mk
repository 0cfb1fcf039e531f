# Co-simulated sequencer view

SEQ_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
# Lowest dip that every flop state survived at ss_cold, the highest of the
# three corners (retention bench)
COSIM_RETAIN := 0.55

.PHONY: cosim

# Split the routed netlist into pin cells and logic
build/seq/llano_seq_cosim.spice build/seq/llano_seq_cosim.v &: build/seq/llano_seq.json tools/seq_cosim.py tools/seq_spice.py mk/cosim.mk
	@echo "cosim: writing the co-simulated view"
	@test -f $(SEQ_KIT_SPICE) || { echo "cosim: kit SPICE not found: $(SEQ_KIT_SPICE)" >&2; exit 1; }
	$(PYTHON) tools/seq_cosim.py $< $(SEQ_KIT_SPICE) -o build/seq/llano_seq_cosim.spice --verilog build/seq/llano_seq_cosim.v --retain $(COSIM_RETAIN)

# Compile the logic with the kit's models
build/seq/llano_seq_cosim.vvp: build/seq/llano_seq_cosim.v
	@echo "cosim: compiling $<"
	@test -f $(SEQ_KIT_VERILOG)/primitives.v || { echo "cosim: kit Verilog not found: $(SEQ_KIT_VERILOG)" >&2; exit 1; }
	$(IVERILOG) -g2005 -s llano_seq_logic -o $@ $< $(SEQ_KIT_VERILOG)/primitives.v $(SEQ_KIT_VERILOG)/sky130_fd_sc_hd.v

cosim: build/seq/llano_seq_cosim.spice build/seq/llano_seq_cosim.vvp

# Outage and 1.0 V held rail at tt on both views, figures side by side
VIEWS_BENCHES := outage outage_routed held_rail held_rail_routed
VIEWS_JOBS ?= 3

.PHONY: views

views: all
	@echo "views: $(VIEWS_BENCHES) at tt, $(VIEWS_JOBS) at a time"
	@status=0; $(SIGNOFF) sim $(CONFIG) $(VIEWS_BENCHES) --corner tt -j$(VIEWS_JOBS) --out build/views || status=$$?; \
	  $(PYTHON) tools/views.py build/views outage:outage_routed held_rail:held_rail_routed || status=1; \
	  exit $$status
