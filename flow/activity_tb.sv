`timescale 1ps / 1ps

module activity_tb;

  localparam int REF_HALF = 5000;
  localparam int PCLK_HALF = 10000;
  localparam int LOCK_TIMEOUT_NS = 80000;

  logic clk_ref = 1'b0, pclk = 1'b0;
  always #(REF_HALF) clk_ref = ~clk_ref;
  always #(PCLK_HALF) pclk = ~pclk;

  logic         rst_n = 1'b1, presetn = 1'b1;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]   paddr = '0;
  logic [15:0]  pwdata = '0;
  logic [15:0]  prdata;
  logic         pready, pslverr;
  logic [3:0]   band;
  logic [254:0] therm;
  logic         dith, mod, r33, pfd_en, lock, cal_fail, mon_flag, ref_lost;
  logic         clk_div, bb_early;

  korclk_logic dut (.*);

  korclk_analog_rn analog (
    .ref_clk(clk_ref), .band, .therm, .dith, .mod, .r33, .pfd_en, .vco_offset('0), .clk_div,
    .bb_early
  );

  string vcd;
  real settle_us, window_us, lock_us;
  int lock_drops = 0;
  bit watching = 1'b0;

  always @(negedge lock)
    if (watching) lock_drops++;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "activity_tb: +vcd=FILE needed");
    if (!$value$plusargs("settle_us=%f", settle_us)) settle_us = 10.0;
    if (!$value$plusargs("window_us=%f", window_us)) window_us = 50.0;

    // power-on reset, released after a reference edge
    #1000;
    rst_n = 1'b0;
    presetn = 1'b0;
    #1000000;
    @(posedge clk_ref);
    #1000;
    rst_n = 1'b1;
    presetn = 1'b1;

    fork
      wait (lock === 1'b1);
      #(LOCK_TIMEOUT_NS * 1000);
    join_any
    disable fork;
    if (lock !== 1'b1) $fatal(1, "activity_tb: no lock within %0d ns", LOCK_TIMEOUT_NS);
    lock_us = $realtime / 1.0e6;

    // The dump starts once the loop has settled, so that the activity is the locked state's
    // alone. The bus stays idle throughout.
    #(settle_us * 1.0e6);
    watching = 1'b1;
    $dumpfile(vcd);
    $dumpvars(0, dut);
    #(window_us * 1.0e6);
    $dumpflush;
    if (lock !== 1'b1 || lock_drops != 0) $fatal(1, "activity_tb: lock lost in the window");
    $display("activity lock_us %0.2f window_us %0.1f", lock_us, window_us);
    $finish;
  end

endmodule
