# Setup and hold slack of 6_final.odb at each corner (env RESULTS_DIR, SDC, SLOW_LIB, FAST_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

puts "check_setup"
check_setup -verbose
puts "end check_setup"
foreach corner {slow fast} {
    puts "setup $corner"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4
    puts "hold $corner"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}
puts "end slack"
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format full_clock_expanded
    report_checks -path_delay min -scenes $corner -format full_clock_expanded
}
