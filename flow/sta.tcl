read_db $::env(RESULTS)/6_final.odb
foreach library $::env(LIBERTY) {
    read_liberty $library
}
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
