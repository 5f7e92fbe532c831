# ORFS design configuration of the search logic, run from $(FLOW_HOME) with
# DESIGN_CONFIG set to this file (benches/flow_bench.py, make flow).
TUNER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = tuner_logic
export DESIGN_NICKNAME = gistank_tuner
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TUNER_ROOT)/rtl/tuner_search.sv \
                       $(TUNER_ROOT)/rtl/tuner_phase.sv \
                       $(TUNER_ROOT)/rtl/tuner_logic.sv
export SDC_FILE = $(TUNER_ROOT)/flow/constraint.sdc
# Area mapping: the logic runs at 500 kHz
export ABC_AREA = 1

# Slow and fast corners, as signoff times a sky130hd block
PDK_ROOT ?= /opt/pdk
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Phase cells kept as written
export POST_SYNTH_TCL = $(TUNER_ROOT)/flow/preserve.tcl

# About half the core filled
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.6

# Port delays follow the built tree, so timing repair waits for it
export TUNER_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $(TUNER_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(TUNER_ROOT)/flow/post_cts.tcl
# Hold repair sees estimated parasitics; the margin covers the routed ones
export HOLD_SLACK_MARGIN = 0.1
