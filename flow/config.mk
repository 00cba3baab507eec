# hesper_ctrl through the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = hesper_ctrl
export DESIGN_NICKNAME = hesper_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/hesper_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# Corners for repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The stock tracks miss the cells' 0.48 by 0.42 um grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill
# Decap cells break rule M1.b, so only fill cells are placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
