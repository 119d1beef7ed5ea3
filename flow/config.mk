# wake_sequencer on IHP SG13G2, for OpenROAD-flow-scripts
export DESIGN_NAME = wake_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/wake_sequencer.sdc

# The platform reads ABC's period from the SDC by a text pattern, which misses a
# computed period, so the 32.768 kHz period is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 30517578

# POST_CTS_TCL reads the SDC again, and SDC_FILE is erased before CTS
export SEQUENCER_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl

# Clock tree
# The kit's Liberty limits fanout to 8, and the tree's leaves are held to it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree is built without the wider-spacing rule on its root nets. With it, CLK
# met the supply's via stack beside its pin and held the detailed router on one
# spacing violation for about 170 s. CTS_ARGS replaces the whole argument list.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -apply_ndr none

# Timing repair after the tree, in POST_CTS_TCL
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# The decap cells are left out of the fill to keep the routed layout clean, and
# the fill goes in before detailed routing so that the router's report covers it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl
