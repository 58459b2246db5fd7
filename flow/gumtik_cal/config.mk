# Gumtik calibration logic on ihp-sg13g2

export DESIGN_NAME = gumtik_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/gumtik_cal.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both library corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Size the core
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# Build the clock tree
# Liberty's fanout limit of 8 binds the tree, so leaves take at most 8 sinks and
# the root is buffered along its length.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cell grid
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
