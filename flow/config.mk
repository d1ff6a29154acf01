# iref_sar on sky130hd

export DESIGN_NAME = iref_sar
export DESIGN_NICKNAME = iref_sar
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/iref_sar.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair both corners
# Synthesis keeps the typical Liberty, and the placer and resizer see slow and fast.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair timing after the tree against the port budgets
# The SDC sets its port delays from the registers' mean clock arrival once the
# tree is built, so the stock repair after CTS is skipped and redone in
# post_cts.tcl with the SDC read again. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export IREF_SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

export NUM_CORES ?= 2
