# ORFS configuration of the search logic on ihp-sg13g2
here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
root := $(abspath $(here)/..)

export DESIGN_NAME = cal_search
export DESIGN_NICKNAME = cal_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(root)/rtl/cal_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/cal_search.sdc

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(here)/tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# timing repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
