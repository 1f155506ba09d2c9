# Controller through the stock flow on the ihp-sg13g2 platform; benches/flow.py passes
# DESIGN_CONFIG, WORK_HOME and RAKKEL_ROOT on every call.
export DESIGN_NAME     = rakkel_ctrl
export DESIGN_NICKNAME = rakkel_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RAKKEL_ROOT)/rtl/rakkel_ctrl.sv
export SDC_FILE           = $(RAKKEL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# Both corners, so that repair sees the slow setup and the fast hold
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RAKKEL_ROOT)/flow/post_cts.tcl
export RAKKEL_SDC             = $(SDC_FILE)

# Tracks on the cells' grid route in a third of the time of the platform's
export MAKE_TRACKS   = $(RAKKEL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(RAKKEL_ROOT)/flow/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
