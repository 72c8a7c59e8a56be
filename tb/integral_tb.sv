`timescale 1ps / 1ps

module integral_tb #(
  parameter int F = 11
);
  localparam int W = 8 + F;
  localparam longint TOP = (longint'(1) << W) - 1;
  localparam int T_REF = 10000;

  logic clk_ref = 1'b0, clk_log = 1'b0, rst_n = 1'b1;
  logic bb_early = 1'b0, hold = 1'b0, load = 1'b0;
  logic [3:0] ki = 4'd4;
  logic hop_enable = 1'b0, locked = 1'b0;
  logic [3:0] band = 4'd8;
  logic [W-1:0] preset = '0;
  logic [254:0] therm;
  logic dith;
  logic [W-1:0] acc;
  logic [1:0] decisions;
  logic decisions_valid, hop_up, hop_down, hop_fail;

  integral #(.F(F)) dut (.*);

  always #(T_REF / 2) clk_ref = ~clk_ref;
  always @(posedge clk_ref) clk_log <= ~clk_log;

  // cycle model
  // the pair of decisions taken in one logic cycle moves the code at the end of the next one,
  // and the first two cycles after reset move nothing.
  longint m_acc = longint'(128) << F;
  longint m_dsm = 0;
  logic   m_dith = 1'b0;
  logic   m_armed = 1'b0, m_valid = 1'b0, m_e0 = 1'b0, m_e1 = 1'b1;
  int n_pass = 0, n_fail = 0, errs = 0;
  bit compare = 1'b1;

  function automatic logic [254:0] m_therm(input longint a);
    m_therm = (255'(1) << (a >> F)) - 1'b1;
  endfunction

  task automatic check_outputs(input string where);
    if (acc !== W'(m_acc) || therm !== m_therm(m_acc) || dith !== m_dith) begin
      errs++;
      if (errs <= 3)
        $display("  mismatch %s at %0t: acc %0d (model %0d) dith %b (model %b) therm ok %b",
                 where, $time, acc, m_acc, dith, m_dith, therm === m_therm(m_acc));
    end
  endtask

  task automatic model_reset();
    m_acc = longint'(128) << F;
    m_dsm = 0;
    m_dith = 1'b0;
    m_armed = 1'b0;
    m_valid = 1'b0;
  endtask

  // one logic cycle: decisions e0 then e1 (1 = early), the model's update, the comparison
  task automatic cyc(input logic e0, input logic e1);
    int k;
    longint d;
    bb_early = e0;
    @(posedge clk_ref); #1000;
    bb_early = e1;
    @(posedge clk_log); #1000;
    if (load) m_acc = preset;
    else if (!hold && m_valid && m_e0 == m_e1) begin
      k = (ki > F + 1) ? F + 1 : ki;
      d = ((m_e0 ? -2 : 2) * (longint'(1) << F)) / (longint'(1) << k);
      m_acc = m_acc + d;
      if (m_acc < 0) m_acc = 0;
      if (m_acc > TOP) m_acc = TOP;
    end
    m_valid = m_armed && !load && !hold;
    m_armed = 1'b1;
    {m_e0, m_e1} = {e0, e1};
    m_dsm  = m_dsm + (m_acc & ((1 << F) - 1));
    m_dith = m_dsm >= (1 << F);
    m_dsm  = m_dsm & ((1 << F) - 1);
    if (compare) check_outputs("cyc");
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

  longint a0, a1;
  bit ok;
  int ones, hops;
  int seed = 20240611;
  int fr[6] = '{0, 1, 341, 512, 1000, (1 << F) - 1};
  int codes[8] = '{0, 1, 2, 127, 128, 200, 254, 255};

  initial begin
    #1000 rst_n = 1'b0;
    #2000;
    start_test("reset to mid code");
    ok = (acc == W'(128 << F)) && (popcount(therm) == 128) && therm[127] && !therm[128]
         && (dith == 1'b0);
    end_test("reset to mid code", ok);

    // release just after a clk_log rising edge, then just after a falling one
    start_test("updates armed after reset at both clk_log phases");
    ok = 1;
    for (int phase = 0; phase < 2; phase++) begin
      ki = 4'd0;
      rst_n = 1'b0;
      model_reset();
      @(posedge clk_log);
      if (phase == 1) @(negedge clk_log);
      #1000 rst_n = 1'b1;
      if (phase == 1) begin
        @(posedge clk_log);
        m_valid = m_armed;
        m_armed = 1'b1;
      end
      #1000;
      repeat (2 - phase) begin cyc(1'b1, 1'b1); ok &= (acc == W'(128 << F)); end
      cyc(1'b1, 1'b1);
      ok &= (acc == W'(126 << F));
    end
    end_test("updates armed after reset at both clk_log phases", ok);

    start_test("load ignores decisions");
    do_load(37 * (1 << F) + 123);
    ok = (acc == W'(37 * (1 << F) + 123));
    preset = W'(99 << F); load = 1'b1; cyc(1'b1, 1'b1); cyc(1'b0, 1'b0); load = 1'b0;
    ok &= (acc == W'(99 << F));
    end_test("load ignores decisions", ok);

    start_test("early run lowers the code");
    ki = 4'd2; cyc(1'b1, 1'b1); a0 = acc; ok = 1;
    repeat (20) begin a1 = acc; cyc(1'b1, 1'b1); ok &= (acc < a1); end
    ok &= (a0 - acc == 20 * (2 << F) / 4);
    end_test("early run lowers the code", ok);

    start_test("late run raises the code");
    cyc(1'b0, 1'b0); a0 = acc; ok = 1;
    repeat (20) begin a1 = acc; cyc(1'b0, 1'b0); ok &= (acc > a1); end
    ok &= (acc - a0 == 20 * (2 << F) / 4);
    end_test("late run raises the code", ok);

    start_test("split decisions hold the code");
    cyc(1'b1, 1'b0); a0 = acc;
    repeat (10) begin cyc(1'b1, 1'b0); cyc(1'b0, 1'b1); end
    end_test("split decisions hold the code", acc == a0);

    start_test("step sizes");
    ok = 1; do_load(128 << F);
    for (int k = 0; k <= F + 1; k++) begin
      ki = 4'(k);
      cyc(1'b0, 1'b0);
      a0 = acc; cyc(1'b1, 1'b1);
      ok &= (real'(acc - a0) / real'(1 << F) == 2.0 * 2.0 ** (-k));
      a0 = acc; cyc(1'b0, 1'b1);
      ok &= (real'(a0 - acc) / real'(1 << F) == 2.0 * 2.0 ** (-k));
    end
    end_test("step sizes", ok);

    start_test("Ki beyond F+1 still moves one fractional LSB");
    ok = 1;
    for (int k = F + 2; k <= 15; k++) begin
      ki = 4'(k); cyc(1'b1, 1'b1); a0 = acc; cyc(1'b1, 1'b1); ok &= (a0 - acc == 1);
    end
    end_test("Ki beyond F+1 still moves one fractional LSB", ok);

    start_test("saturation at the lower rail, no wrap");
    ki = 4'd0; do_load(3 * (1 << F) + 5); ok = 1;
    repeat (10) begin a1 = acc; cyc(1'b1, 1'b1); ok &= (acc <= a1); end
    ok &= (acc == 0) && (therm == '0);
    ki = 4'd11; cyc(1'b1, 1'b1); ok &= (acc == 0);
    end_test("saturation at the lower rail, no wrap", ok);

    start_test("saturation at the upper rail, no wrap");
    ki = 4'd0; do_load(TOP - 7); ok = 1;
    repeat (10) begin a1 = acc; cyc(1'b0, 1'b0); ok &= (acc >= a1); end
    ok &= (acc == W'(TOP)) && (therm == '1);
    ki = 4'd11; cyc(1'b0, 1'b0); ok &= (acc == W'(TOP));
    end_test("saturation at the upper rail, no wrap", ok);

    start_test("hold freezes the code, DSM runs");
    do_load(100 * (1 << F) + 300); hold = 1'b1; a0 = acc; ones = 0; ok = 1;
    repeat (50) begin cyc(1'b1, 1'b1); ok &= (acc == a0); ones += dith; end
    ok &= (ones > 0) && (ones < 50);
    hold = 1'b0;
    end_test("hold freezes the code, DSM runs", ok);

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

    start_test("random run against the model");
    repeat (3000) begin
      ki = $random(seed);
      hold = ($random(seed) & 15) == 0;
      load = ($random(seed) & 63) == 0; preset = $random(seed);
      cyc($random(seed), $random(seed));
    end
    hold = 1'b0; load = 1'b0;
    end_test("random run against the model", 1);

    // the comparison with the model stops here: it has no unknowns and no hops
    start_test("unknown decision or hold reaches the code");
    compare = 1'b0;
    ki = 4'd2; do_load(128 << F); cyc(1'b0, 1'b1);
    bb_early = 1'bz;
    repeat (3) @(posedge clk_log);
    #1000;
    ok = ((^acc) === 1'bx) && ((^therm) === 1'bx);
    bb_early = 1'b1;
    do_load(128 << F);
    ok &= ((^acc) !== 1'bx);
    hold = 1'bx;
    repeat (3) @(posedge clk_log);
    #1000;
    ok &= ((^acc) === 1'bx);
    hold = 1'b0;
    do_load(128 << F);
    ok &= ((^acc) !== 1'bx) && ((^therm) !== 1'bx);
    cyc(1'b0, 1'b1);
    end_test("unknown decision or hold reaches the code", ok);

    // band hops: the code is walked to a rail with the loop closed
    start_test("hop toward the lower rail");
    ki = 4'd0; hop_enable = 1'b1; band = 4'd8; do_load(20 << F); cyc(1'b0, 1'b1);
    hops = 0; ok = 1;
    repeat (12) begin
      cyc(1'b1, 1'b1);
      hops += hop_down;
      if (hop_down) begin
        cyc(1'b1, 1'b1);
        ok &= acc == W'(148 << F);
      end
    end
    ok &= (hops == 1) && !hop_up && !hop_fail;
    end_test("hop toward the lower rail", ok);

    start_test("blanking and the hop limit");
    ok = 1;
    do_load(9 << F);
    repeat (100) cyc(1'b1, 1'b1);
    ok &= !hop_down && (acc == 0);
    repeat (200) begin cyc(1'b1, 1'b1); hops += hop_down; end
    ok &= (hops == 2) && !hop_fail;
    do_load(9 << F);
    repeat (300) begin cyc(1'b1, 1'b1); ok &= !hop_down; if (hop_fail) hops = 99; end
    ok &= (hops == 99);
    end_test("blanking and the hop limit", ok);

    start_test("held lock clears the hop count");
    ok = 1;
    locked = 1'b1;
    do_load(128 << F);
    repeat (1030) cyc(1'b1, 1'b0);
    locked = 1'b0;
    do_load(250 << F);
    hops = 0;
    repeat (4) begin
      cyc(1'b0, 1'b0);
      hops += hop_up;
      ok &= !hop_fail;
      if (hop_up) begin
        cyc(1'b0, 1'b0);
        ok &= acc == W'(107 << F);
      end
    end
    ok &= (hops == 1);
    end_test("held lock clears the hop count", ok);

    start_test("no hop beyond band 0 or 15");
    ok = 1;
    hop_enable = 1'b0; cyc(1'b0, 1'b1); hop_enable = 1'b1;
    band = 4'd0; do_load(10 << F); hops = 0;
    repeat (300) begin cyc(1'b1, 1'b1); hops += hop_fail; ok &= !hop_down; end
    band = 4'd15; do_load(245 << F);
    repeat (300) begin cyc(1'b0, 1'b0); hops += hop_fail; ok &= !hop_up; end
    ok &= (hops >= 2);
    hop_enable = 1'b0; band = 4'd8;
    end_test("no hop beyond band 0 or 15", ok);

    $display("%0d passed, %0d failed", n_pass, n_fail);
    $display("failures = %0d", n_fail);
    $finish;
  end

endmodule
