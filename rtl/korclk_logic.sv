`timescale 1ps / 1ps

module korclk_logic (
  input  logic         clk_ref,
  input  logic         rst_n,
  input  logic         clk_div,
  input  logic         bb_early,
  input  logic         pclk,
  input  logic         presetn,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [5:0]   paddr,
  input  logic [15:0]  pwdata,
  output logic [15:0]  prdata,
  output logic         pready,
  output logic         pslverr,
  output logic [3:0]   band,
  output logic [254:0] therm,
  output logic         dith,
  output logic         mod,
  output logic         r33,
  output logic         pfd_en,
  output logic         lock,
  output logic         cal_fail,
  output logic         mon_flag,
  output logic         ref_lost
);

  localparam int F = 11;

  logic clk_log, heartbeat, rst_log_n, rst_div_n, rst_pclk_n, run_n, ref_slow;

  clkgen u_clkgen (
    .clk_ref, .rst_n, .clk_div, .pclk, .presetn, .ref_lost,
    .clk_log, .heartbeat, .rst_log_n, .rst_div_n, .rst_pclk_n, .run_n
  );

  watchdog u_watchdog (.clk_div, .rst_div_n, .heartbeat, .ref_lost, .ref_slow);

  // slow reference into clk_log
  logic [1:0] slow_stages;

  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) slow_stages <= '0;
    else            slow_stages <= {slow_stages[0], ref_slow};

  logic [13:0] div_total;
  logic [11:0] half_total;

  freq_count u_freq_count (.clk_div, .rst_div_n, .clk_log, .rst_log_n, .div_total, .half_total);

  // configuration
  logic       config_valid, enable, rate, open_loop, restart;
  logic [3:0] ki_acq, ki_trk, band_override;
  logic [7:0] fine_override, monitor_window;

  // sequencer controls
  logic [3:0] state, ki;
  logic       search_start, hold, load_mid, load_override, hop_enable, detect_enable;
  logic       lock_q, lock_set, seq_cal_fail;

  // band search
  logic        search_done, search_fail, search_count_valid;
  logic [13:0] search_count;

  // integral
  logic [8+F-1:0] acc;
  logic [1:0]     decisions;
  logic           decisions_valid, hop_up, hop_down, hop_fail;

  // lock detection and monitor
  logic        lock_good, lock_lost, check_count_valid;
  logic [13:0] check_count;
  logic        offset_flag;
  logic [13:0] monitor_count;
  logic [15:0] freq_count;

  seq u_seq (
    .clk_log, .rst_n(run_n), .config_valid, .enable, .open_loop, .restart,
    .slow_ref(slow_stages[1]), .ki_acq, .ki_trk,
    .search_done, .search_fail, .hop(hop_up | hop_down), .hop_fail, .lock_good, .lock_lost,
    .state, .search_start, .pfd_en, .hold, .load_mid, .load_override, .hop_enable,
    .detect_enable, .ki, .lock_q, .lock_set, .cal_fail(seq_cal_fail)
  );

  band_search u_band_search (
    .clk_log, .rst_n(run_n), .start(search_start), .div_total, .hop_up, .hop_down, .open_loop,
    .band_override, .band, .done(search_done), .fail(search_fail),
    .count(search_count), .count_valid(search_count_valid)
  );

  integral #(.F(F)) u_integral (
    .clk_ref, .clk_log, .rst_n(run_n), .bb_early, .hold,
    .load(load_mid | load_override),
    .preset(load_override ? {fine_override, {F{1'b0}}} : {8'd128, {F{1'b0}}}),
    .ki, .hop_enable, .band, .locked(lock_q),
    .therm, .dith, .acc, .decisions, .decisions_valid, .hop_up, .hop_down, .hop_fail
  );

  lock_detect u_lock_detect (
    .clk_log, .rst_n(run_n), .enable(detect_enable), .locked(lock_q), .decisions, .decisions_valid,
    .code(acc[8+F-1:F]), .div_total, .good(lock_good), .lost(lock_lost),
    .count(check_count), .count_valid(check_count_valid)
  );

  monitor u_monitor (
    .clk_log, .rst_n(rst_log_n), .restart(lock_set), .ref_lost, .half_total,
    .window(monitor_window), .offset_flag, .count(monitor_count)
  );

  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n)              freq_count <= '0;
    else if (search_count_valid) freq_count <= 16'(search_count);
    else if (check_count_valid)  freq_count <= 16'(check_count);

  regs u_regs (
    .pclk, .rst_pclk_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .clk_log, .rst_log_n, .config_valid, .enable, .rate, .open_loop, .ki_acq, .ki_trk,
    .band_override, .fine_override, .monitor_window, .restart,
    .state, .band, .code(acc[8+F-1:F]), .monitor_count, .freq_count,
    .lock, .cal_fail, .mon_flag, .ref_lost
  );

  // divider ratio and pump step
  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) begin
      mod <= 1'b1;
      r33 <= 1'b0;
    end else begin
      mod <= ~rate;
      r33 <= rate;
    end

  // lock and mon_flag are gated at the ports, so both act while clk_log is stopped
  assign lock     = lock_q & ~ref_lost;
  assign mon_flag = offset_flag | ref_lost;
  assign cal_fail = seq_cal_fail;

endmodule
