# ==============================================================================
# config.mk : pll_ctrl on ihp-sg13g2 in OpenROAD-flow-scripts
# ==============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)../rtl)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME          = pll_ctrl
export DESIGN_NICKNAME      = pll_ctrl
export PLATFORM             = ihp-sg13g2

export VERILOG_FILES        = $(addprefix $(RTL_DIR)/, sync2.sv fb_counter.sv \
                                lock_detect.sv span.sv leg_table.sv pll_ctrl.sv)
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(FLOW_DIR)pll_ctrl.sdc

# The SDC sets its periods through Tcl variables, which the platform's scan
# for a period cannot read, so synthesis is given clk_ref's period here.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Area mapping, since every path has nanoseconds to spare at 50 MHz
export ABC_AREA             = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Repair at both Liberty corners, since the stock flow repairs only one
export CORNERS              = slow fast
export HOLD_SLACK_MARGIN    = 0.1
export SETUP_SLACK_MARGIN   = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION     = 40
export PLACE_DENSITY        = 0.60

# One free site each side of a cell spreads the Metal2 pin access, which
# otherwise holds most of the router's first-pass violations
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Tracks on the cells' own grid, 0.48 across and 0.42 up on Metal1 to Metal5
export MAKE_TRACKS          = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL        = $(FLOW_DIR)fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds clock nets too
export CTS_CLUSTER_SIZE     = 8
export CTS_BUF_DISTANCE     = 100

# ------------------------------------------------------------------------------
# Route and fill
# ------------------------------------------------------------------------------

export OR_SEED              = 1

# Fill follows detailed routing, where decap cells are not clean, so only
# filler cells are used
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
