# ---------------------------------------------------------------------------
# config.mk  ORFS sky130hd design config for chopgen
# ---------------------------------------------------------------------------
# paths from this file's folder
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = chopgen
export PLATFORM      = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/chopgen.sv
export SDC_FILE      = $(FLOW_DIR)/chopgen.sdc

# floorplan: 40 um core, room for one met5 strap
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.5

# repair at both corners
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The SDC holds its period in a Tcl variable, which the flow does not read.
export ABC_CLOCK_PERIOD_IN_PS = 244140
