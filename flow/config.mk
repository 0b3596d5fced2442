# Sequencer on sg13g2_stdcell

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair at the slow and fast corners together
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The stock power grid's straps need a core about 55 um wide, far more than
# the 400 um2 of cells, so the core is set by size and not by utilisation.
export DIE_AREA      = 0 0 97 97
export CORE_AREA     = 17.76 18.9 79.68 79.38
export PLACE_DENSITY = 0.6

# Clock tree
# The Liberty fanout limit of 8 binds the clock tree, so leaves take 8 sinks at most
# and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
