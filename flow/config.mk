# ORFS design configuration for the trim logic, passed as DESIGN_CONFIG by flow/run.sh
TRIM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_ROOT := $(abspath $(TRIM_FLOW_DIR)/..)

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim_sar.sv
export SDC_FILE = $(TRIM_FLOW_DIR)/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners
# Routed hold slack came out about 10 ps below the flow's placement estimate,
# so hold is repaired to 0.2 ns.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree
# The Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The SDC is sourced again once the tree is built, so that port delays follow it.
# ORFS drops SDC_FILE after synthesis, so it travels as TRIM_SDC_FILE.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_FLOW_DIR)/post_cts.tcl
export TRIM_SDC_FILE = $(SDC_FILE)
