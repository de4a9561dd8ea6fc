# tidysine_ctrl on ihp-sg13g2

export DESIGN_NAME = tidysine_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/tidysine_ctrl.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Time both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Fix the floorplan
# The ring on TopMetal1 and TopMetal2 needs a core of at least 100 um, far more than the logic.
export DIE_AREA = 0 0 136.32 139.86
export CORE_AREA = 17.76 18.90 118.56 120.96

# Align the tracks with the cell pins
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Limit clock tree fanout to the Liberty limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill with plain filler cells
# The fill is placed after detailed routing, where the router no longer checks it, so the platform's
# decap cells are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report each corner after the stock final report
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
