# ORFS configuration of the channel logic on IHP SG13G2

# DESIGN_CONFIG must be an absolute path, because make runs in $FLOW_HOME.
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
FLOW_DIR := $(PROJECT_DIR)/flow

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = channel_logic
# An RTL list in the environment takes the place of this one, for trial runs.
export VERILOG_FILES ?= $(addprefix $(PROJECT_DIR)/rtl/,channel_config.sv sequencer.sv channel_logic.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# Hold is repaired at both corners with some margin, because the stock flow repairs
# only the first corner otherwise.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# The kit's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers go in before detailed routing (fill.tcl) instead of after it.
export FILL_CELLS =
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
