# ============================================================================
# config.mk : stock flow settings for the sequencer, ihp-sg13g2
# ============================================================================
export DESIGN_NAME        = nvsram_sequencer
export DESIGN_NICKNAME    = nvsram_sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/nvsram_sequencer.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan and placement
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# timing repair at both corners, after CTS in post_cts.tcl
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_ROOT)/flow/post_cts.tcl
export SEQ_SDC                = $(SDC_FILE)

# Liberty's fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# tracks on the cells' grid, which the platform's miss
export MAKE_TRACKS        = $(SEQ_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL      = $(SEQ_ROOT)/flow/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
