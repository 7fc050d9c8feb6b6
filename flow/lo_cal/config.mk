# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of lo_cal
# ------------------------------------------------------------------------------
LO_CAL_FLOW := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
LO_CAL_ROOT := $(realpath $(LO_CAL_FLOW)/../..)

# ---------------------------------------------------------------- design
export DESIGN_NAME        = lo_cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(LO_CAL_ROOT)/rtl/lo_cal.sv
export SDC_FILE           = $(LO_CAL_FLOW)/constraint.sdc

# ABC maps for div_clk whatever the order of the clocks in the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 2500

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------- floorplan and placement
# A sparse core cuts the detailed router's first-pass violations, and its run
# time, by about a third.
export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.50

# ---------------------------------------------------------------- routing
export MAKE_TRACKS        = $(LO_CAL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL      = $(LO_CAL_FLOW)/fastroute.tcl

# ---------------------------------------------------------------- clock tree
# The Liberty fanout limit of 8 applies to the tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------- fill, without decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
