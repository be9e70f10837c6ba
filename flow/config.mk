# ============================================================================
# config.mk  stock-flow settings for the sequencer
# ============================================================================
export DESIGN_NAME        = sequencer
export PLATFORM           = ihp-sg13g2

export SEQUENCER_FLOW     = $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES      = $(SEQUENCER_FLOW)/../logic/sequencer.sv
export SDC_FILE           = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The flow repairs against both corners at once, not just the typical one.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# ---------------------------------------------------------------- floorplan
# Die and core lie on the 0.48 x 3.78 um site grid.
export DIE_AREA           = 0 0 91.20 94.50
export CORE_AREA          = 17.76 18.90 73.44 75.60
export MAKE_TRACKS        = $(SEQUENCER_FLOW)/make_tracks.tcl

# ---------------------------------------------------------------- place
export PLACE_DENSITY      = 0.5

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# The SDC is read again once the tree exists, so that the port delays count
# from the mean clock arrival, and timing is repaired only after that.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC      = $(SDC_FILE)

# ---------------------------------------------------------------- route
export FASTROUTE_TCL      = $(SEQUENCER_FLOW)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
