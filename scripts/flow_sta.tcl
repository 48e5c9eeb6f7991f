# alabq_sar routed timing

set results $::env(FLOW_RESULTS)
set report  $::env(FLOW_REPORT)

# Read the routed design at one corner
read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design alabq_sar
read_spef $results/6_final.spef

# Apply the constraints to the built tree
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Write the slacks and the worst paths
set channel [open $report w]
puts $channel "corner $::env(FLOW_CORNER)"
puts $channel "liberty $::env(FLOW_LIBERTY)"
close $channel
sta::redirect_file_append_begin $report
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
sta::redirect_file_end
