STIMCAL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = stimcal_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(STIMCAL_FLOW)/../rtl/stimcal_registers.sv $(STIMCAL_FLOW)/../rtl/stimcal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(STIMCAL_FLOW)/constraint.sdc

# FLOORPLAN
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 340 340
export CORE_AREA = 20 20 320 320
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(STIMCAL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(STIMCAL_FLOW)/fastroute.tcl

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Plain fill only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
