# one corner a session, run by benches/flow.py
read_liberty $::env(KORCLK_LIBERTY)
read_db $::env(KORCLK_DESIGN)
read_spef $::env(KORCLK_SPEF)

set ::clock_tree_built 1
source $::env(KORCLK_SDC)
set_propagated_clock [all_clocks]

set reports $::env(KORCLK_REPORTS)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $reports/setup.txt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $reports/hold.txt
check_setup -verbose > $reports/check_setup.txt
report_check_types -max_slew -max_capacitance -violators > $reports/electrical.txt

puts "setup_slack_ns [worst_slack -max]"
puts "hold_slack_ns [worst_slack -min]"
