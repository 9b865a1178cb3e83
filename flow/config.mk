# ==============================================================================
#  config.mk            OpenROAD flow settings of the logic
# ==============================================================================
FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_SOURCE  := $(abspath $(FLOW_SOURCE)/../rtl)

# ------------------------------------------------------------------------------
#  Design
# ------------------------------------------------------------------------------
export DESIGN_NAME     = synth_logic
export DESIGN_NICKNAME = synth_logic
export PLATFORM        = ihp-sg13g2

# rtl/cosim holds the d_cosim wrappers and stays out of synthesis
export VERILOG_FILES      = $(sort $(wildcard $(RTL_SOURCE)/*.sv))
export SDC_FILE           = $(FLOW_SOURCE)/synth_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# abc maps against the slow corner's cells for clk_fb's period less its 5 %
# derate, because against the typical ones it keeps the slow paths small.
export LIB_FILES              = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 5330

# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.2

# ------------------------------------------------------------------------------
#  Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.50

# The router's pin access works on each row of abutting cells as one group,
# which cost about a fifth of its CPU. One free site on either side of every
# cell keeps each cell a group of its own.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The platform's tracks miss the cell grid, which slows the router down.
export MAKE_TRACKS   = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Decap cells break rule M1.b, so the rows are filled with plain fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
#  Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
#  Final report
# ------------------------------------------------------------------------------
# No IR drop analysis, which sign-off of the logic does not use
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_report.tcl
