# ORFS design configuration of sigvtm_dig on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sigvtm_dig
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sigvtm_dig.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow and fast corners, repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, which slows routing about threefold.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# metal fill, for the density rules of the DRC deck
export USE_FILL = 1

# ORFS writes its step SDCs without the derate, so every step sources it here again
export PLATFORM_TCL = $(FLOW_DIR)/derate.tcl
