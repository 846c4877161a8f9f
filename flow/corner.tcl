# Final layout at one Liberty file, in a session of its own

read_liberty $::env(CORNER_LIBERTY)
read_db $::env(CORNER_RESULTS)/6_final.odb
read_sdc $::env(CORNER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CORNER_RESULTS)/6_final.spef

report_units
report_parasitic_annotation -report_unannotated

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
