export DESIGN_NAME = qct_sinc3
export DESIGN_NICKNAME = qct_sinc3
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export QCT_RTL ?= $(abspath $(FLOW_DIR)/../rtl/qct_sinc3.sv)

export VERILOG_FILES = $(QCT_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/qct_sinc3.sdc

# the flow unsets SDC_FILE before CTS; post_cts.tcl reads this name
export QCT_SDC = $(FLOW_DIR)/qct_sinc3.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# repair
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl

# fill without decap cells, placed by pre_route.tcl before detailed routing
# so that the router's DRC covers it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
