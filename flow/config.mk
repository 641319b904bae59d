export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = huarail_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HUARAIL_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(HUARAIL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# CORNERS
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export USE_FILL = 1

# ROUTING
export MAKE_TRACKS = $(HUARAIL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HUARAIL_ROOT)/flow/fastroute.tcl
