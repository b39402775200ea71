# ============================================================================
# config.mk : ORFS configuration of the calibration logic
# ============================================================================
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# ---- design
export DESIGN_NAME     = calsar
export DESIGN_NICKNAME = calsar
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(PROJECT_DIR)/rtl/calsar.sv
export SDC_FILE        = $(FLOW_DIR)/calsar.sdc

# ---- timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130

# ---- clock tree
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- repair and routing
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1

# Decap cells break rule M1.b of the kit's DRC deck, so fill with fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---- reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
