# ------------------------------------------------------------------------------
# config.mk: stock-flow settings of the test-mode controller
# ------------------------------------------------------------------------------
export DESIGN_NAME     = ilmara_control
export DESIGN_NICKNAME = ilmara_control
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ILMARA_ROOT)/rtl/ilmara_control.sv
export SDC_FILE      = $(ILMARA_ROOT)/flow/ilmara_control.sdc

# corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.6

# The platform's tracks are off the cell grid, which slows routing about threefold.
export MAKE_TRACKS   = $(ILMARA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(ILMARA_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 holds in the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells placed before detailed routing leave DRC errors.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
