# one corner alone, with the derate of the committed constraints
read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design wake_sequencer
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(FLOW_DIR)/constraint.sdc
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

foreach {check min_max} {setup max hold min} {
    puts "corner $::env(CORNER_NAME) $check [sta::format_time [sta::worst_slack_cmd $min_max] 4] ns"
}
