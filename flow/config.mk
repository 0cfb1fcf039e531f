# Sequencer flow settings

PDK_ROOT ?= /opt/pdk
LLANO_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SEQ_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Name the design and its sources
export DESIGN_NAME = llano_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(LLANO_HOME)/rtl/llano_seq.sv
export SDC_FILE = $(LLANO_HOME)/flow/constraint.sdc

# Keep the state encoding
# FSM recoding is off so that en and mask stay on flop outputs, as in the
# project's own synthesis script.
export SYNTH_ARGS = -nofsm

# Size the die for about 40 cells
# The core is wide enough for one met4 and one met5 strap of the stock grid.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# Repair at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# Build the clock tree under the gate alone
# Every flop runs from the clock gate, whose CLK pin is the only load on clk, so
# the tree is built on gated_clk and nothing is inserted between the pin and the
# gate: each buffer there would toggle in power-down. Single-drive buffers
# without insertion delay keep the tree small, and hold is repaired on the data
# paths instead.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -no_insertion_delay -clk_nets gated_clk \
  -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1

# Keep long-channel pfets out of the netlist
# The kit's ss model of the 0.42/0.5 hvt pfet in dlygate4sd3_1 leaks about
# 158 nA in ngspice at ss and 0 C, against picowatts in the Liberty, so every
# buffer, delay and inverter cell with a pfet longer than 0.15 um is left out,
# and hold is repaired with minimum-length cells.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
  sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
  sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
  sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2 \
  sky130_fd_sc_hd__clkinvlp_2 sky130_fd_sc_hd__clkinvlp_4

# Use two cores at most
export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))
