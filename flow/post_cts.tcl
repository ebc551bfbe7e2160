# ============================================================================
# post_cts.tcl : timing repair once the clock tree is built
# ============================================================================
# The flow's own repair at this step is skipped and run here instead, with
# the constraints read again once the clock tree is built. SDC_FILE is unset
# by this step, so they come in as SEQ_SDC.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
