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

# Use two cores at most
export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))
