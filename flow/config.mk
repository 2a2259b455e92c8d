# ==============================================================================================
# config.mk -- the tulsar controller through OpenROAD-flow-scripts, platform ihp-sg13g2
# Run by benches/flow.py: make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder>
# Shape of the kit's own designs/ihp-sg13g2/gcd, with the corrections of the ihp-sg13g2 notes
# of 'signoff help closing' (tracks, routing adjustment, clock-tree fanout, fill cells).
# ==============================================================================================
# This file's folder (the flow includes it by an absolute path)
TULSAR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = tulsar_ctrl
export DESIGN_NICKNAME = tulsar_ctrl
export PLATFORM        = ihp-sg13g2

# SystemVerilog (packed structs, enums, functions on them) through the slang frontend
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(abspath $(TULSAR_FLOW)/../rtl/tulsar_ctrl.sv)
export SDC_FILE           = $(TULSAR_FLOW)/constraint.sdc

# Both Liberty corners in every OpenROAD step, so that repair sees setup at slow and hold at
# fast; typical (the platform's LIB_FILES) stays for synthesis.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired to 0.1 ns past the SDC's 0.05 ns hold uncertainty, so that the bench's own
# sessions (routed parasitics, one corner at a time) still read a positive hold slack.
export HOLD_SLACK_MARGIN = 0.1
# The stock repair after the clock tree runs (no SKIP_CTS_REPAIR_TIMING, no POST_CTS_TCL):
# the SDC's port budgets count from the CLK port, not from the tree's mean arrival, so
# reading it again once the tree is built would change nothing.

# Floorplan: a few hundred cells; 35 % leaves room for hold buffers and easy routing.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(TULSAR_FLOW)/make_tracks.tcl

# Clock tree: the Liberty's fanout limit of 8 binds the tree too. Leaf clusters of at most 8;
# buffers every 50 um, so that the branches of this 130 um core get their own buffers (at
# 100 um the root buffer drove all 16 leaf buffers).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Routing: 30 % layer adjustment on the corrected tracks
export FASTROUTE_TCL = $(TULSAR_FLOW)/fastroute.tcl

# Fill: filler cells only; the platform's list also names decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
