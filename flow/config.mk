# ORFS design configuration for the search logic on sg13g2_stdcell

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = umabias_sar
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/umabias_sar.sv
export SDC_FILE      = $(FLOW_DIR)/umabias_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform takes ABC's period from a literal -period in the SDC, and ours is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 250000

# two threads a step
export NUM_CORES = 2

# floorplan
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 25 25 135 135
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Repair both Liberty corners, not the platform's typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# The cells' fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree is done in post_cts.tcl, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export UMABIAS_SDC = $(SDC_FILE)

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
