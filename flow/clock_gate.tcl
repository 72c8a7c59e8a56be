# clk_log gate
# clk_log leaves its divider straight from the register's Q. Its sinks are moved behind a buffer
# so that the generated clock has a pin of its own, and the divider's inverter stays on Q.
# A plain buf_4 rather than a clkbuf: the tree builder skips a net that a clkbuf already drives
# (CTS-0105). dont_touch keeps the repair steps from removing it.
set sinks {}
foreach pin [get_pins -of_objects [get_nets clk_log]] {
  if {[get_property $pin is_register_clock]} { lappend sinks $pin }
}
set gate [insert_buffer -net clk_log -load_pins $sinks -buffer_cell sky130_fd_sc_hd__buf_4 \
  -buffer_name clk_log_gate -net_name clk_log_tree]

# insert_buffer numbers the name it is given
[sta::sta_to_db_inst $gate] rename clk_log_gate
set_dont_touch [get_cells clk_log_gate]

# Read again, so that clk_log is created on the gate.
source $::env(KORCLK_SDC)
