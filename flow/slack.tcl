# ============================================================================
# slack.tcl   worst slack of the routed sequencer at each corner
# ============================================================================

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

read_db   $::env(ROUTED_ODB)
read_sdc  $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)

foreach corner {slow fast} {
    puts "slack $corner setup [sta::worst_slack -corner $corner -max]"
    puts "slack $corner hold [sta::worst_slack -corner $corner -min]"
}
