# dogts_seq through the stock OpenROAD flow on ihp-sg13g2

SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/../..)

export DESIGN_NAME = dogts_seq
export DESIGN_NICKNAME = dogts_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/dogts_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc

# The stock flow drops SDC_FILE before the tree is built, so the hook finds it here.
export SEQ_SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc

# Corners and hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring sits in the 20 um between core and die edge and needs a 100 um core.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# Tracks on the cell grid
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl

# Filler without decaps
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

export OR_SEED = 7
export NUM_CORES ?= 2
