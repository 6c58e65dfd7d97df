# band_search: OpenROAD-flow-scripts design configuration for ihp-sg13g2 (hand-written). flow/run.sh
# copies this folder's files and the RTL into its run folder and passes this file as DESIGN_CONFIG,
# so every path here is that copy's.
src := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = band_search
export DESIGN_NICKNAME = band_search
export PLATFORM        = ihp-sg13g2

# SystemVerilog through yosys's built-in slang front end (read_slang).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(src)/band_search.sv
export SDC_FILE           = $(src)/constraint.sdc

# The flow repairs at both corners, not one: slow (1.08 V, 125 C) and fast (1.32 V, -40 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# A small block: a loose core, so that routing is quick and clean.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ihp-sg13g2 traps (`signoff help closing`): Liberty's fanout limit of 8 binds the clock tree, so
# leaves in clusters of 8 at most and a buffer every 50 um from the root (at 100 um the root
# drove 16 leaf buffers on the stand-in); tracks on the cells' grid and a global-routing layer
# adjustment of 0.3; fillers without decap cells.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export MAKE_TRACKS      = $(src)/tracks.tcl
export FASTROUTE_TCL    = $(src)/fastroute.tcl
export FILL_CELLS       = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# Detailed routing: a bounded number of iterations (the flow's default, 64).
export DETAILED_ROUTE_END_ITERATION = 64
