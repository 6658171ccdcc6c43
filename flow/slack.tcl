# ==============================================================================
# slack.tcl  worst slack of the routed counter at one corner
# ==============================================================================
# One Liberty corner is loaded a run, with the routed database, the flow's
# extracted parasitics and the design's own constraints, derate included.

read_db      $::env(COUNTER_ODB)
read_liberty $::env(COUNTER_LIBERTY)
read_sdc     $::env(COUNTER_SDC)
read_spef    $::env(COUNTER_SPEF)

set sta_recovery_removal_checks_enabled 1
set_propagated_clock [all_clocks]

# constraints left open
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# worst paths
report_checks -path_delay max -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3

puts "slack_setup_ns = [format %.3f [worst_slack -max]]"
puts "slack_hold_ns = [format %.3f [worst_slack -min]]"
