# trim_ctrl on ihp-sg13g2, run by flow/trim_flow.sh
TRIM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim_ctrl.sv
export SDC_FILE = $(TRIM_ROOT)/flow/trim_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES = 2

# Corners
# The stock flow repairs only the corner it loads, so both extremes are loaded together.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Clock tree
# The Liberty fanout limit of 8 binds the clock tree too, so leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cell grid, so the script writes tracks at the site pitches
# (0.48 um across, 0.42 um up) and a layer adjustment of 0.3, which cuts routing time.
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# Decap cells are left out of the fill, because placed after detailed routing they can break the
# routed layout.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
