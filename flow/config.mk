# phasegen through the stock OpenROAD flow on ihp-sg13g2
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = phasegen
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../rtl/phasegen.sv $(FLOW_DIR)../rtl/phasegen_keeper.sv
export SDC_FILE = $(FLOW_DIR)phasegen.sdc

# The stock power grid needs a core of about 60 um for its TopMetal1 straps
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.6

# Repair and time at both corners, with margin on hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The phase paths are kept exactly as drawn in the RTL: no port buffers, and every
# kit cell on them is dont_touch from the floorplan on.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)keep.tcl

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# The clock tree is built on the hold register's clock net alone. Liberty's fanout limit of 8
# binds it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets hold_clock \
	-sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)

# Fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One thread. On eight, global placement of these 33 cells took fifty times as long.
export NUM_CORES = 1
