export DESIGN_NAME = ullage_logic
export PLATFORM = ihp-sg13g2

FLOW_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# design files, relative to the project's root
FLOW_DESIGN_FILES ?= rtl/ullage_logic.sv rtl/ullage_sar.sv

export VERILOG_FILES = $(addprefix $(FLOW_ROOT)/,$(FLOW_DESIGN_FILES))
export SDC_FILE = $(FLOW_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS = --threads 1

export NUM_CORES = 1

# slow and fast corners, both repaired
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl

# clock tree: the Liberty fanout limit of 8 binds the tree too. The ungated branch that clocks the
# five edge-gating outputs is not delayed to match the branch behind the clock gate, whose outputs
# have a period more (constraint.sdc)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -no_insertion_delay

# fill without decaps, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_ROOT)/flow/fill.tcl

# worst slack at each corner for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/corner_slack.tcl
