# routed logic's power from a simulated activity, one corner a session, run by benches/flow.py
read_liberty $::env(KORCLK_LIBERTY)
read_db $::env(KORCLK_DESIGN)
read_spef $::env(KORCLK_SPEF)

set ::clock_tree_built 1
source $::env(KORCLK_SDC)

# Locked, the divider runs at the reference's period. The SDC times it at the band search's
# top instead, and the clock tree's activity follows the SDC's period, not the dump.
create_clock -name clk_div -period $ref_period [get_ports clk_div]
set_propagated_clock [all_clocks]

# activity
read_vcd -scope $::env(KORCLK_VCD_SCOPE) $::env(KORCLK_VCD)

set reports $::env(KORCLK_REPORTS)
report_activity_annotation -report_unannotated > $reports/annotation.txt
report_power -digits 6 > $reports/power.txt
report_power -digits 9 -format json > $reports/power.json
