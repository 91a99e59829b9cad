# ==============================================================================
# config.mk - OpenROAD flow settings of the conversion control
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME     = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM        = ihp-sg13g2

# The flow places the netlist that the transistor benches simulate
export SYNTH_NETLIST_FILES = $(ROOT_DIR)/build/logic/sar_logic.v
export SDC_FILE            = $(FLOW_DIR)/sar_logic.sdc
export ORTOLAN_SDC         = $(FLOW_DIR)/sar_logic.sdc
export ORTOLAN_FLOW        = $(FLOW_DIR)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

LIB_DIR = $(PLATFORM_DIR)/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The power ring and TopMetal stripes need a core of about 100 um
export DIE_AREA          = 0 0 140 140
export CORE_AREA         = 20 20 120 120
export PLACE_DENSITY     = 0.50
export MAKE_TRACKS       = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/preserve.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# Fanout of 8 at most, as the Liberty files allow
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Finish
# ------------------------------------------------------------------------------

# Decap cells break rule M1.b, so the rows are filled with fillers alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export NUM_CORES ?= 2
export OR_SEED    = 1
