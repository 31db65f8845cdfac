# rivtoll_trim on the stock ORFS flow, ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RIVTOLL_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = rivtoll_trim
export DESIGN_NICKNAME = rivtoll_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RIVTOLL_ROOT)/rtl/rivtoll_trim.sv
export SDC_FILE = $(FLOW_DIR)/rivtoll_trim.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 holds on the clock tree too, so the leaf clusters stay at 8
# sinks and the root gets a buffer every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid. Ours match it, and routing takes about a third
# of the time.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Plain fillers only. The platform's list also has decap cells, which we leave out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
