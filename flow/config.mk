# onecim_ctrl through the stock ORFS flow on ihp-sg13g2 (flow/run.sh calls
# `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`).
# Paths count from ONECIM_ROOT, the project's root, set by flow/run.sh.

export DESIGN_NAME     = onecim_ctrl
export DESIGN_NICKNAME = onecim_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ONECIM_ROOT)/rtl/onecim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ONECIM_ROOT)/flow/constraint.sdc
# SDC_FILE is unset after CTS; post_cts.tcl reads this name
export ONECIM_SDC         = $(ONECIM_ROOT)/flow/constraint.sdc

# repair against both kit corners, not one
export CORNERS = slow fast

# ~80 registers and their gates: a small core, loosely placed
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# the kit's fanout limit of 8 binds the clock tree: leaves of 8 at most,
# and a buffer every 100 um from the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree with the tree's real latency (post_cts.tcl), with
# margins over the 5 % derate
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ONECIM_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1

# tracks on the cells' grid, and a routing layer adjustment of 0.3
export MAKE_TRACKS   = $(ONECIM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ONECIM_ROOT)/flow/fastroute.tcl

# fillers only: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
