# OpenROAD-flow-scripts configuration of the March C- controller (flow/run_flow.py drives it).
export DESIGN_NAME     = tomxp_bist
export DESIGN_NICKNAME = tomxp_bist
export PLATFORM        = ihp-sg13g2

export FLOW_ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export VERILOG_FILES   = $(FLOW_ROOT)/rtl/tomxp_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(FLOW_ROOT)/flow/constraint.sdc

# Timing at the kit's two characterised corners, 1.08 V slow and 1.32 V fast (the controller's own
# 0.6 V has no standard-cell timing): the flow repairs both.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A small block (about 200 cells from synthesis, 59 flip-flops): a small floorplan, fast runs.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler cells only: the kit's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cells' grid and a global-routing margin: detailed routing took 23 s in place of 153 s.
export MAKE_TRACKS   = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl
