export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

SEQUENCER_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(SEQUENCER_FLOW)/../../rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# the flow unsets SDC_FILE before its post-CTS hook
export SEQUENCER_SDC = $(SDC_FILE)

# repair at both corners, not at the default typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan, with no ring round the core
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
export PDN_TCL = $(SEQUENCER_FLOW)/pdn.tcl

# clock tree, within Liberty's fanout limit of 8
# CTS_ARGS replaces the stock arguments, to leave out the dummy loads that balance
# the tree, because a dummy's open output has no net and no parasitics to time.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
	-distance_between_buffers 100 -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl

# tracks on the cells' grid, and fillers placed ahead of detailed routing
export MAKE_TRACKS = $(SEQUENCER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl
export SEQUENCER_FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export FILL_CELLS =
export PRE_DETAIL_ROUTE_TCL = $(SEQUENCER_FLOW)/fill.tcl
