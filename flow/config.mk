FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = demod_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/demod_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/demod_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES ?= 2
export OR_SEED ?= 7

# repair both corners, with hold margin for the 5% derate of the final timing
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers without decaps, placed ahead of detailed routing so that the router sees them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
