source /opt/signoff/sdc.tcl

# clocks
set ref_period 10.0
set log_period 20.0
set pclk_period 20.0

# The band search runs the VCO up to 3.7 GHz, so the divider clock is timed at 3.7 GHz / 32.
set div_period 8.5

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $div_period [get_ports clk_div]

# An SoC's APB usually runs at half of a 100 MHz system bus.
create_clock -name pclk -period $pclk_period [get_ports pclk]

# The tree builder crashes on a clock created at the divider's own Q, so the flow puts
# clk_log_gate after it and clk_log is created there. Before that gate exists (the netlist
# straight from synthesis) the register's Q stands in.
set log_root [get_pins -quiet clk_log_gate/X]
if {![llength $log_root]} {
  set log_root [get_pins -of_objects [get_nets clk_log] -filter "direction == output"]
}
create_generated_clock -name clk_log -source [get_ports clk_ref] -divide_by 2 $log_root

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# apb
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set outside [at_mean_arrival pclk]
set_input_delay {*}$outside -max 8.0 $apb_inputs
set_input_delay {*}$outside -min 0.5 $apb_inputs
set_output_delay {*}$outside -max 8.0 $apb_outputs
set_output_delay {*}$outside -min 0.0 $apb_outputs

# detector decision, launched by the reference's rising edge
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 2.0 [get_ports bb_early]
set_input_delay {*}$outside -min 0.1 [get_ports bb_early]

# controls into the analog blocks
set analog_outputs [get_ports {band[*] therm[*] dith mod r33 pfd_en}]
set outside [at_mean_arrival clk_log]
set_output_delay {*}$outside -max 5.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# The status flags mix clk_log and clk_div registers and are read through synchronisers, so
# they get a bound from their registers and no output delay.
set flag_outputs [get_ports {lock cal_fail mon_flag ref_lost}]
set_max_delay -ignore_clock_latency 10.0 -to $flag_outputs

# Both resets assert asynchronously and are released through clkgen's reset synchronisers, so
# they get a bound and no hold check.
set reset_inputs [get_ports {rst_n presetn}]
set_max_delay -ignore_clock_latency 5.0 -from $reset_inputs
set_false_path -hold -from $reset_inputs

# crossings
# OpenSTA has no -datapath_only: -ignore_clock_latency is its form. Each crossing is bounded by
# its capturing clock's period and loses its hold check, because the two clocks keep no phase.

# Gray counters, clk_div to clk_log. The bound is the source's period, so that no two bits of
# one count can change within a capture window.
set gray_first [get_cells {u_freq_count.div_meta* u_freq_count.half_meta*}]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks clk_div] -to $gray_first
set_false_path -hold -from [get_clocks clk_div] -to $gray_first

# two-flop synchronisers, clk_div to clk_log: ref_slow, ref_lost into the monitor, and ref_lost
# clearing the run reset synchroniser
set log_first [get_cells {slow_stages* u_monitor.lost_stages* u_clkgen.run_stages*}]
set_max_delay -ignore_clock_latency $log_period -from [get_clocks clk_div] -to $log_first
set_false_path -hold -from [get_clocks clk_div] -to $log_first

# two-flop synchroniser, clk_log to clk_div: the heartbeat
set div_first [get_cells u_watchdog.beat_stages*]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks clk_log] -to $div_first
set_false_path -hold -from [get_clocks clk_log] -to $div_first

# two-flop synchroniser, clk_log and clk_div to pclk: the status flags
set flag_first [get_cells u_regs.flag_meta*]
set_max_delay -ignore_clock_latency $pclk_period -from [get_clocks {clk_log clk_div}] -to $flag_first
set_false_path -hold -from [get_clocks {clk_log clk_div}] -to $flag_first

# Toggle handshake of the configuration: send_toggle into clk_log, config_ack and config_request
# back into pclk. config_shadow is held from its toggle until the acknowledge returns and is
# taken two clk_log edges after the toggle, so one clk_log period bounds it too.
set config_to_log [get_cells u_regs.send_stages*]
set config_to_pclk [get_cells {u_regs.ack_stages* u_regs.request_stages*}]
set config_word [get_cells u_regs.config_shadow*]
set_max_delay -ignore_clock_latency $log_period -from [get_clocks pclk] -to $config_to_log
set_max_delay -ignore_clock_latency $pclk_period -from [get_clocks clk_log] -to $config_to_pclk
set_max_delay -ignore_clock_latency $log_period -from $config_word -to [get_clocks clk_log]
set_false_path -hold -from [get_clocks pclk] -to $config_to_log
set_false_path -hold -from [get_clocks clk_log] -to $config_to_pclk
set_false_path -hold -from $config_word -to [get_clocks clk_log]

# Toggle handshake of the status: status_toggle into pclk, status_ack back into clk_log.
# status_hold is held until pclk has taken it, two pclk edges after the toggle.
set status_to_pclk [get_cells u_regs.status_stages*]
set status_to_log [get_cells u_regs.status_ack_stages*]
set status_word [get_cells u_regs.status_hold*]
set_max_delay -ignore_clock_latency $pclk_period -from [get_clocks clk_log] -to $status_to_pclk
set_max_delay -ignore_clock_latency $log_period -from [get_clocks pclk] -to $status_to_log
set_max_delay -ignore_clock_latency $pclk_period -from $status_word -to [get_clocks pclk]
set_false_path -hold -from [get_clocks clk_log] -to $status_to_pclk
set_false_path -hold -from [get_clocks pclk] -to $status_to_log
set_false_path -hold -from $status_word -to [get_clocks pclk]
