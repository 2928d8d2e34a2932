# ==========================================================================================
# slack.tcl  worst setup and hold slack of the routed sequencer
# ==========================================================================================
# openroad -no_init -exit flow/slack.tcl, with DAUB_LIBS (one corner's Liberty), DAUB_ODB,
# DAUB_SDC and DAUB_SPEF set. The SDC carries the derate.
foreach library $::env(DAUB_LIBS) {
    read_liberty $library
}
read_db   $::env(DAUB_ODB)
read_sdc  $::env(DAUB_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(DAUB_SPEF)

# An unconstrained design would report infinite slack
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e6} { error "no constrained path" }
}

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "setup_ns = [format %.4f $setup]"
puts "hold_ns = [format %.4f $hold]"
