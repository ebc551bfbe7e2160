# ============================================================================
# timing.tcl : routed sequencer timed at one Liberty corner
# ============================================================================
# One corner is loaded a session, so that no clock latency mixes corners.
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]

set corner $::env(SEQ_CORNER)
puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -max]]
puts [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -min]]

# routing checks, once
if {$corner eq "slow"} {
  puts [format "unrouted_nets = %d" [expr {[design_is_routed] ? 0 : 1}]]
  puts [format "antenna_violations = %d" [check_antennas]]
}
