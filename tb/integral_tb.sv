// integral_tb: self-checking bench of rtl/integral.sv (Icarus, iverilog -g2012).
//
// A cycle model of the integral path runs beside the design: every logic cycle the bench drives
// two BBPD decisions (each just after a clk_ref rising edge, as the detector does), then
// compares acc, therm and dith with the model after the clk_log edge. Each named test passes
// when every comparison in it matches and its own figure (step size, mean, rail) is right.
// Prints "N passed, N failed" as its last line; exits 1 ($fatal) on any failure.
`timescale 1ps / 1ps

module integral_tb;
  localparam int F = 10;
  localparam int W = 8 + F;
  localparam longint TOP = (longint'(1) << W) - 1;
  localparam int T_REF = 10000;                     // 100 MHz reference, ps

  logic clk_ref = 1'b0, clk_log = 1'b0, rst_n = 1'b1;
  logic bb_early = 1'b0, hold = 1'b0, gear = 1'b0, load = 1'b0;
  logic [3:0] ki_acq = 4'd4, ki_trk = 4'd8;
  logic [W-1:0] preset = '0;
  logic [254:0] therm;
  logic dith;
  logic [W-1:0] acc;

  integral #(.F(F)) dut (.*);

  always #(T_REF / 2) clk_ref = ~clk_ref;
  always @(posedge clk_ref) clk_log <= ~clk_log;   // stands in for clkgen: ref / 2

  // ---- model and bookkeeping ----
  longint m_acc = longint'(128) << F;               // model accumulator
  longint m_dsm = 0;                                // model DSM state
  logic   m_dith = 1'b0;
  int n_pass = 0, n_fail = 0, errs = 0;             // errs: mismatches in the current test

  function automatic logic [254:0] m_therm(input longint a);
    m_therm = (255'(1) << (a >> F)) - 1'b1;         // 2^n - 1: ones below the integer part
  endfunction

  task automatic check_outputs(input string where);
    if (acc !== W'(m_acc) || therm !== m_therm(m_acc) || dith !== m_dith) begin
      errs++;
      if (errs <= 3)
        $display("  mismatch %s at %0t: acc %0d (model %0d) dith %b (model %b) therm ok %b",
                 where, $time, acc, m_acc, dith, m_dith, therm === m_therm(m_acc));
    end
  endtask

  // One logic cycle: decisions e0 then e1 (1 = early), the model's update, the comparison.
  task automatic cyc(input logic e0, input logic e1);
    int k;
    longint d;
    bb_early = e0;                                  // captured on the falling edge at +5 ns
    @(posedge clk_ref); #1000;
    bb_early = e1;                                  // captured on the falling edge at +15 ns
    @(posedge clk_log); #1000;
    if (load) m_acc = preset;
    else if (!hold && e0 == e1) begin
      k = gear ? ki_trk : ki_acq;
      if (k > F + 1) k = F + 1;                     // the design's clamp
      d = ((e0 ? -2 : 2) * (longint'(1) << F)) / (longint'(1) << k);
      m_acc = m_acc + d;
      if (m_acc < 0) m_acc = 0;
      if (m_acc > TOP) m_acc = TOP;
    end
    m_dsm  = m_dsm + (m_acc & ((1 << F) - 1));
    m_dith = m_dsm >= (1 << F);
    m_dsm  = m_dsm & ((1 << F) - 1);
    check_outputs("cyc");
  endtask

  task automatic start_test(input string name);
    errs = 0;
    $display("test %s", name);
  endtask

  task automatic end_test(input string name, input bit ok);
    if (ok && errs == 0) n_pass++;
    else begin
      n_fail++;
      $display("  FAIL %s (%0d mismatches)", name, errs);
    end
  endtask

  task automatic do_load(input longint code);
    preset = W'(code); load = 1'b1; cyc(1'b0, 1'b1); load = 1'b0;
  endtask

  function automatic int popcount(input logic [254:0] v);
    popcount = 0;
    for (int i = 0; i < 255; i++) popcount += v[i];
  endfunction

  // ---- tests ----
  longint a0, a1;
  bit ok;
  int ones;
  int seed = 20240611;                              // fixed seed of the random run
  int fr[6] = '{0, 1, 341, 512, 1000, (1 << F) - 1};
  int codes[8] = '{0, 1, 2, 127, 128, 200, 254, 255};

  initial begin
    // reset: asserted asynchronously, released just after a clk_log rising edge
    #1000 rst_n = 1'b0;
    #2000;
    start_test("reset to mid code");
    ok = (acc == W'(128 << F)) && (popcount(therm) == 128) && therm[127] && !therm[128]
         && (dith == 1'b0);
    end_test("reset to mid code", ok);
    @(posedge clk_log); #1000 rst_n = 1'b1;

    start_test("load ignores decisions");
    do_load(37 * (1 << F) + 123);
    ok = (acc == W'(37 * (1 << F) + 123));
    preset = W'(99 << F); load = 1'b1; cyc(1'b1, 1'b1); cyc(1'b0, 1'b0); load = 1'b0;
    ok &= (acc == W'(99 << F));
    end_test("load ignores decisions", ok);

    start_test("early run lowers the code");
    gear = 1'b0; ki_acq = 4'd2; a0 = acc; ok = 1;
    repeat (20) begin a1 = acc; cyc(1'b1, 1'b1); ok &= (acc < a1); end
    ok &= (a0 - acc == 20 * (2 << F) / 4);
    end_test("early run lowers the code", ok);

    start_test("late run raises the code");
    a0 = acc; ok = 1;
    repeat (20) begin a1 = acc; cyc(1'b0, 1'b0); ok &= (acc > a1); end
    ok &= (acc - a0 == 20 * (2 << F) / 4);
    end_test("late run raises the code", ok);

    start_test("split decisions hold the code");
    a0 = acc;
    repeat (10) begin cyc(1'b1, 1'b0); cyc(1'b0, 1'b1); end
    end_test("split decisions hold the code", acc == a0);

    // step sizes: two agreeing decisions move 2 * 2^-k integer LSB (real arithmetic check)
    start_test("acquisition gear step sizes");
    gear = 1'b0; ki_trk = 4'd15; ok = 1; do_load(128 << F);
    for (int k = 0; k <= F + 1; k++) begin
      ki_acq = 4'(k);
      a0 = acc; cyc(1'b0, 1'b0);
      ok &= (real'(acc - a0) / real'(1 << F) == 2.0 * 2.0 ** (-k));
      a0 = acc; cyc(1'b1, 1'b1);
      ok &= (real'(a0 - acc) / real'(1 << F) == 2.0 * 2.0 ** (-k));
    end
    end_test("acquisition gear step sizes", ok);

    start_test("tracking gear step sizes");
    gear = 1'b1; ki_acq = 4'd0; ok = 1;
    for (int k = 4; k <= F + 1; k++) begin
      ki_trk = 4'(k);
      a0 = acc; cyc(1'b0, 1'b0);
      ok &= (real'(acc - a0) / real'(1 << F) == 2.0 * 2.0 ** (-k));
    end
    end_test("tracking gear step sizes", ok);

    start_test("Ki beyond F+1 still moves one fractional LSB");
    ok = 1;
    for (int k = F + 2; k <= 15; k++) begin
      ki_trk = 4'(k); a0 = acc; cyc(1'b1, 1'b1); ok &= (a0 - acc == 1);
    end
    end_test("Ki beyond F+1 still moves one fractional LSB", ok);

    start_test("saturation at the lower rail, no wrap");
    gear = 1'b0; ki_acq = 4'd0; do_load(3 * (1 << F) + 5); ok = 1;
    repeat (10) begin a1 = acc; cyc(1'b1, 1'b1); ok &= (acc <= a1); end
    ok &= (acc == 0) && (therm == '0);
    ki_acq = 4'd11; cyc(1'b1, 1'b1); ok &= (acc == 0);
    end_test("saturation at the lower rail, no wrap", ok);

    start_test("saturation at the upper rail, no wrap");
    ki_acq = 4'd0; do_load(TOP - 7); ok = 1;
    repeat (10) begin a1 = acc; cyc(1'b0, 1'b0); ok &= (acc >= a1); end
    ok &= (acc == W'(TOP)) && (therm == '1);
    ki_acq = 4'd11; cyc(1'b0, 1'b0); ok &= (acc == W'(TOP));
    end_test("saturation at the upper rail, no wrap", ok);

    start_test("hold freezes the code, DSM runs");
    do_load(100 * (1 << F) + 300); hold = 1'b1; a0 = acc; ones = 0; ok = 1;
    repeat (50) begin cyc(1'b1, 1'b1); ok &= (acc == a0); ones += dith; end
    ok &= (ones > 0) && (ones < 50);
    hold = 1'b0;
    end_test("hold freezes the code, DSM runs", ok);

    // DSM: over 2^F cycles the carries sum to exactly the fraction
    start_test("DSM mean equals the fraction");
    hold = 1'b1; ok = 1;
    foreach (fr[i]) begin
      do_load(100 * (1 << F) + fr[i]); ones = 0;
      repeat (1 << F) begin cyc(1'b0, 1'b1); ones += dith; end
      if (ones != fr[i]) $display("  fraction %0d: %0d carries", fr[i], ones);
      ok &= (ones == fr[i]);
    end
    hold = 1'b0;
    end_test("DSM mean equals the fraction", ok);

    start_test("thermometer encoding");
    ok = 1;
    foreach (codes[i]) begin
      do_load(codes[i] * (1 << F));
      ok &= (popcount(therm) == codes[i]);
      for (int j = 0; j < 255; j++) ok &= (therm[j] == (j < codes[i]));
    end
    end_test("thermometer encoding", ok);

    // random decisions, gears, Ki, hold and load against the model (fixed seed)
    start_test("random run against the model");
    begin
      repeat (3000) begin
        gear = $random(seed); ki_acq = $random(seed); ki_trk = $random(seed);
        hold = ($random(seed) & 15) == 0;
        load = ($random(seed) & 63) == 0; preset = $random(seed);
        cyc($random(seed), $random(seed));
      end
      hold = 1'b0; load = 1'b0;
    end
    end_test("random run against the model", 1);

    if (n_fail != 0) $fatal(1);
    $finish;
  end

  final $display("%0d passed, %0d failed", n_pass, n_fail);
endmodule
