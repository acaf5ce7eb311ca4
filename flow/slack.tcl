# ----------------------------------------------------------------------------
# slack.tcl - worst slacks of the routed disc_ctrl, one corner
# ----------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)

foreach library $::env(FLOW_LIBS) {
    read_liberty $library
}
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
