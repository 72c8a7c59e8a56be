`timescale 1ps / 1ps

module logic_tb;

  localparam int REF_HALF_100 = 5000;
  localparam int REF_HALF_80 = 6250;
  localparam int PCLK_HALF = 12345;
  localparam int LOCK_TIMEOUT_NS = 80000;
  localparam int LOSS_TIMEOUT_NS = 20000;
  localparam real RUN_LIMIT_NS = 20.0e6;

  localparam logic [5:0] CTRL = 6'h00, CMD = 6'h04, KI = 6'h08, BAND_OVR = 6'h0C,
                         FINE_OVR = 6'h10, MON_WIN = 6'h14,
                         STATUS = 6'h18, CODE = 6'h1C, MON_COUNT = 6'h20, FREQ_COUNT = 6'h24;
  localparam logic [3:0] STATE_LOCKED = 4'd5, STATE_CAL_FAIL = 4'd6;

  // reference and bus clocks
  logic clk_ref = 1'b0, pclk = 1'b0;
  int   ref_half = REF_HALF_100;
  bit   ref_on = 1'b1;

  always begin
    if (ref_on) begin
      #(ref_half) clk_ref = 1'b1;
      #(ref_half) clk_ref = 1'b0;
    end else begin
      #1000;
    end
  end

  always #(PCLK_HALF) pclk = ~pclk;

  // design and analog model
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
  logic [63:0]  vco_offset = $realtobits(0.0);

  korclk_logic dut (.*);

  korclk_analog_rn analog (
    .ref_clk(clk_ref), .band, .therm, .dith, .mod, .r33, .pfd_en, .vco_offset, .clk_div, .bb_early
  );

  // bookkeeping
  string case_name = "none";
  int    failures = 0, case_failures = 0, slow_ref_errors = 0;
  bit    slow_ref_case = 1'b0;
  bit    rate_33 = 1'b0;
  string results[$];

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      case_failures++;
      if (slow_ref_case) slow_ref_errors++;
      $display("  fail %s: %s at %0.3f us", case_name, what, $realtime / 1.0e6);
    end
  endtask

  // at most LIMIT_NS for COND; a time-out is a failure
  `define WAIT_FOR(COND, LIMIT_NS, WHAT) \
    fork \
      wait (COND); \
      #((LIMIT_NS) * 1000.0); \
    join_any \
    disable fork; \
    check(COND, {"time-out waiting for ", WHAT});

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    $display("case %s (%0.1f us)", name, $realtime / 1.0e6);
  endtask

  task automatic end_case();
    results.push_back($sformatf("%-48s %s", case_name, case_failures == 0 ? "pass" : "fail"));
    slow_ref_case = 1'b0;
  endtask

  // apb
  task automatic apb(input bit write, input logic [5:0] addr, input logic [15:0] data,
                     output logic [15:0] rdata, output bit error);
    @(posedge pclk);
    #1 psel = 1'b1; penable = 1'b0; pwrite = write; paddr = addr; pwdata = data;
    @(posedge pclk);
    #1 penable = 1'b1;
    @(posedge pclk);
    rdata = prdata;
    error = pslverr;
    check(pready === 1'b1, "pready low");
    #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_write(input logic [5:0] addr, input logic [15:0] data);
    logic [15:0] rdata;
    bit error;
    apb(1'b1, addr, data, rdata, error);
    check(!error, $sformatf("pslverr on a write to 0x%02h", addr));
  endtask

  task automatic apb_read(input logic [5:0] addr, output logic [15:0] rdata);
    bit error;
    apb(1'b0, addr, 16'd0, rdata, error);
    check(!error, $sformatf("pslverr on a read of 0x%02h", addr));
  endtask

  task automatic set_shift(input real hz);
    vco_offset = $realtobits(hz);
  endtask

  // resets
  task automatic power_on_reset(input int hold_ns);
    #1000;
    rst_n = 1'b0;
    presetn = 1'b0;
    rate_33 = 1'b0;
    #(hold_ns * 1000);
    if (ref_on) @(posedge clk_ref);
    #1000;
    presetn = 1'b1;
    rst_n = 1'b1;
  endtask

  // lock within the timeout, with mod and r33 matching the rate register
  task automatic wait_lock(input string what, output real lock_ns);
    real start;
    start = $realtime;
    fork
      wait (lock === 1'b1);
      #(LOCK_TIMEOUT_NS * 1000);
    join_any
    disable fork;
    lock_ns = ($realtime - start) / 1000.0;
    check(lock === 1'b1, {"no lock ", what});
    check(mod === !rate_33 && r33 === rate_33, {"mod or r33 against the rate register ", what});
  endtask

  // divider periods over 1 us, each within 0.2 ns of the reference period
  task automatic check_divider_follows(input string what);
    realtime last, period;
    int bad, seen;
    bad = 0;
    seen = -1;
    fork
      begin
        @(posedge clk_div) last = $realtime;
        repeat (100) begin
          @(posedge clk_div);
          seen++;
          period = $realtime - last;
          last = $realtime;
          if (period < 2 * ref_half - 200 || period > 2 * ref_half + 200) bad++;
        end
        seen++;
      end
      #(200 * ref_half + 1000000);
    join_any
    disable fork;
    check(seen == 100, {"time-out on the divider ", what});
    check(bad == 0, {"divider period off the reference ", what});
  endtask

  // divider frequency over 64 periods
  task automatic divider_frequency(output real hz);
    realtime first;
    hz = 0.0;
    fork
      begin
        @(posedge clk_div) first = $realtime;
        repeat (64) @(posedge clk_div);
        hz = 64.0e12 / ($realtime - first);
      end
      #2000000;
    join_any
    disable fork;
    check(hz > 0.0, "time-out on the divider frequency");
  endtask

  // Icarus reports $isunknown true for a wide concatenation of known outputs, so each output
  // is reduced on its own
  function automatic string unknown_outputs();
    string names;
    names = "";
    if ((^band) === 1'bx) names = {names, " band"};
    if ((^therm) === 1'bx) names = {names, " therm"};
    if (dith !== 1'b0 && dith !== 1'b1) names = {names, " dith"};
    if ((^{mod, r33}) === 1'bx) names = {names, " mod/r33"};
    if (pfd_en !== 1'b0 && pfd_en !== 1'b1) names = {names, " pfd_en"};
    if ((^{lock, cal_fail, mon_flag, ref_lost}) === 1'bx) names = {names, " flags"};
    if ((^{prdata, pready, pslverr}) === 1'bx) names = {names, " apb"};
    return names;
  endfunction

  // lock and mon_flag never high together, lock never high at 80 MHz
  always @(lock or mon_flag)
    if (lock === 1'b1 && mon_flag === 1'b1) check(1'b0, "mon_flag high while lock is high");

  always @(posedge lock)
    if (slow_ref_case) check(1'b0, "lock at 80 MHz");

  // lock must stay low between a returning reference and the relock that follows a search
  bit watch_return = 1'b0, searched = 1'b0;
  always @(dut.state)
    if (dut.state == 4'd1) searched = 1'b1;
  always @(posedge lock)
    if (watch_return && !searched) check(1'b0, "lock high before the relock");

  // a zero-delay simulation cannot tear a word across a synchroniser, so the crossing is
  // checked instead: outside resets, every pclk copy must equal a clk_log word that had been
  // steady for at least two pclk cycles.
  realtime hold_changed = 0;
  int torn_copies = 0;
  always @(dut.u_regs.status_hold) hold_changed = $realtime;
  always @(dut.u_regs.freq_count_p or dut.u_regs.monitor_count_p or dut.u_regs.code_p)
    if (dut.rst_pclk_n === 1'b1 && dut.rst_log_n === 1'b1
        && ($realtime - hold_changed < 4 * PCLK_HALF
            || {dut.u_regs.code_p, dut.u_regs.monitor_count_p, dut.u_regs.freq_count_p}
               !== dut.u_regs.status_hold[37:0])) begin
      torn_copies++;
      $display("  status copy from an unsteady word at %0.3f us", $realtime / 1.0e6);
    end

  // band hops
  int hops_down = 0, hops_up = 0;
  always @(posedge dut.clk_log) begin
    if (dut.u_integral.hop_down === 1'b1) hops_down++;
    if (dut.u_integral.hop_up === 1'b1) hops_up++;
  end

  // cases
  real lock_ns, start_ns;
  logic [15:0] data;
  bit error;
  int bad_reads, reads;
  real shift_hz, f_div;
  real slow_points[$];
  int ref_lost_rises = 0, cal_fail_falls = 0;
  always @(posedge ref_lost) ref_lost_rises++;
  always @(negedge cal_fail) cal_fail_falls++;

  // a step of the VCO's frequency while locked must drop lock and restart the band search,
  // and the loop must lock again at the new frequency. Steps add to the offset already set.
  real vco_fraction = 0.0;

  task automatic vco_step(input real step);
    string what;
    real vco_hz;
    vco_fraction += step;
    what = $sformatf("after a %+0.1f %% step of the VCO", step * 100.0);
    vco_hz = (rate_33 ? 33.0 : 32.0) * 0.5e12 / ref_half;
    searched = 1'b0;
    set_shift(vco_fraction * vco_hz);
    start_ns = $realtime / 1000.0;
    `WAIT_FOR(lock === 1'b0, LOSS_TIMEOUT_NS, {"lock to fall ", what})
    $display("  %+0.1f %% step to %+0.1f %%: lock fell %0.2f us after the step", step * 100.0,
             vco_fraction * 100.0, ($realtime / 1000.0 - start_ns) / 1000.0);
    wait_lock(what, lock_ns);
    check(searched, {"no band search before the relock ", what});
  endtask

  initial begin
    #(RUN_LIMIT_NS * 1000.0);
    check(1'b0, "run time-out");
    $display("failures = %0d", failures);
    $display("slow_ref_errors = %0d", slow_ref_errors);
    $finish;
  end

  initial begin
    power_on_reset(1000);

    begin_case("start and lock at /32");
    wait_lock("at /32", lock_ns);
    $display("  lock after %0.2f us", lock_ns / 1000.0);
    check(lock_ns < 40000.0, "lock time over 40 us");
    check_divider_follows("at /32");
    apb_read(STATUS, data);
    check(data[3:0] == 4'b0001 && data[7:4] == STATE_LOCKED, "STATUS while locked");
    apb_read(CODE, data);
    check(data[7:0] >= 8 && data[7:0] <= 247, "code within 8 LSB of a rail");
    end_case();

    // a 3 % step is beyond the proportional path's reach, so the loop slips about one cycle
    // a window while the detector stays balanced.
    begin_case("VCO steps of +0.5 %, -0.5 % and +3 % at /32 (R-19)");
    vco_step(0.005);
    vco_step(-0.005);
    vco_step(0.03);
    end_case();
    vco_fraction = 0.0;
    set_shift(0.0);

    begin_case("start and lock at /33");
    power_on_reset(1000);
    apb_write(CTRL, 16'h0003);
    rate_33 = 1'b1;
    wait_lock("at /33", lock_ns);
    $display("  lock after %0.2f us", lock_ns / 1000.0);
    check(lock_ns < 40000.0, "lock time over 40 us");
    check_divider_follows("at /33");
    end_case();

    begin_case("VCO steps of -0.5 %, +0.5 % and -3 % at /33 (R-19)");
    vco_step(-0.005);
    vco_step(0.005);
    vco_step(-0.03);
    end_case();
    vco_fraction = 0.0;
    set_shift(0.0);

    // whether the write toggle left from before a reset alone would carry the configuration
    // depends on its parity, so a write between two pulses makes one of them rely on the
    // copy request.
    begin_case("rst_n pulsed at /33 (R-9)");
    for (int pulse = 0; pulse < 2; pulse++) begin
      if (pulse == 1) begin
        apb_write(CTRL, 16'h0003);
        #1000000;
      end
      #1000;
      rst_n = 1'b0;
      #1000000;
      rst_n = 1'b1;
      #2000000;
      check(mod === 1'b0 && r33 === 1'b1, "mod or r33 back at /32 after rst_n");
      wait_lock("after rst_n at /33", lock_ns);
      apb_read(CTRL, data);
      check(data[1] === 1'b1, "rate register lost");
      check_divider_follows("after rst_n at /33");
    end
    end_case();

    begin_case("rate 33 -> 32 -> 33 -> 32");
    repeat (3) begin
      rate_33 = !rate_33;
      apb_write(CTRL, rate_33 ? 16'h0003 : 16'h0001);
      #200000;
      check(lock === 1'b0, "lock held through a rate change");
      wait_lock("after a rate change", lock_ns);
      check_divider_follows("after a rate change");
    end
    end_case();

    // clk_log is held low in reset, so its phase at release is set by the reference edge
    // that the release follows
    begin_case("reset released at both clk_log phases");
    for (int phase = 0; phase < 2; phase++) begin
      #1000;
      rst_n = 1'b0;
      #1000000;
      if (phase == 0) @(posedge clk_ref);
      else            @(negedge clk_ref);
      #1000 rst_n = 1'b1;
      #500000;
      check(unknown_outputs() == "", {"unknown output after reset:", unknown_outputs()});
      wait_lock($sformatf("after a release at phase %0d", phase), lock_ns);
    end
    end_case();

    begin_case("apb errors and clamps");
    apb(1'b0, 6'h28, 16'd0, data, error);
    check(error && data == 16'd0, "read of 0x28 without pslverr");
    apb(1'b1, 6'h3C, 16'hFFFF, data, error);
    check(error, "write to 0x3C without pslverr");
    apb(1'b0, 6'h05, 16'd0, data, error);
    check(error && data == 16'd0, "misaligned read without pslverr");
    apb(1'b1, STATUS, 16'h0000, data, error);
    check(error, "write to STATUS without pslverr");
    apb(1'b1, MON_WIN, 16'h0000, data, error);
    check(error, "MON_WIN = 0 without pslverr");
    apb_read(MON_WIN, data);
    check(data == 16'd8, "MON_WIN changed by a refused write");
    apb_write(KI, 16'h00F0);
    apb_read(KI, data);
    check(data == 16'h00C1, "KI not clamped to 1..12");
    apb_write(KI, 16'h0092);
    apb_read(CMD, data);
    check(data == 16'd0, "CMD reads non-zero");
    check(lock === 1'b1, "lock lost during register accesses");
    end_case();

    begin_case("open loop and disable");
    apb_write(BAND_OVR, 16'd5);
    apb_write(FINE_OVR, 16'd60);
    apb_write(CTRL, 16'h0005);
    #2000000;
    check(band == 4'd5 && $countones(therm) == 60 && pfd_en === 1'b0 && lock === 1'b0,
          "band, fine code or pump in open loop");
    apb_read(STATUS, data);
    check(data[7:4] == 4'd7 && data[11:8] == 4'd5, "STATUS in open loop");
    apb_write(CTRL, 16'h0000);
    #2000000;
    check(pfd_en === 1'b0 && lock === 1'b0 && cal_fail === 1'b0, "outputs with enable low");
    apb_read(STATUS, data);
    check(data[7:4] == 4'd0, "STATUS with enable low");
    apb_write(CTRL, 16'h0001);
    wait_lock("after enable", lock_ns);
    end_case();

    // reads start once the lock windows have replaced the search count in pclk
    begin_case("count reads during updates (case 4)");
    #3000000;
    bad_reads = 0;
    reads = 0;
    repeat (300) begin
      apb_read(FREQ_COUNT, data);
      reads++;
      if (data < 254 || data > 258) begin
        bad_reads++;
        $display("  FREQ_COUNT read %0d", data);
      end
    end
    check(bad_reads == 0, $sformatf("%0d of %0d FREQ_COUNT reads off 256", bad_reads, reads));
    `WAIT_FOR(dut.u_monitor.filled == 4'd8, 90000, "eight monitor sub-counts")
    #2000000;
    bad_reads = 0;
    reads = 0;
    start_ns = $realtime / 1000.0;
    while ($realtime / 1000.0 - start_ns < 45000.0) begin
      apb_read(MON_COUNT, data);
      reads++;
      if (data < 4096 - 8 || data > 4096 + 8) begin
        bad_reads++;
        $display("  MON_COUNT read %0d", data);
      end
    end
    check(bad_reads == 0, $sformatf("%0d of %0d MON_COUNT reads off 4096", bad_reads, reads));
    $display("  300 FREQ_COUNT and %0d MON_COUNT reads", reads);
    check(torn_copies == 0, $sformatf("%0d status copies from an unsteady word", torn_copies));
    check(mon_flag === 1'b0, "mon_flag on a locked loop");
    end_case();

    begin_case("reference lost for 1 ms while locked");
    ref_on = 1'b0;
    #1000000;
    check(lock === 1'b0 && mon_flag === 1'b1 && ref_lost === 1'b1, "flags 1 us into the outage");
    #999000000;
    searched = 1'b0;
    watch_return = 1'b1;
    ref_on = 1'b1;
    wait_lock("after the reference returned", lock_ns);
    watch_return = 1'b0;
    check(ref_lost === 1'b0 && mon_flag === 1'b0, "flags after the relock");
    end_case();

    begin_case("band hop and drift (case 3)");
    // faster tracking so that the drift can be slewed within the run
    apb_write(KI, 16'h0042);
    hops_down = 0;
    hops_up = 0;
    shift_hz = 0.0;
    for (int leg = 0; leg < 4; leg++) begin
      int hops_before;
      hops_before = hops_down + hops_up;
      while (hops_down + hops_up == hops_before && shift_hz < 150.0e6 && shift_hz > -150.0e6
             && cal_fail !== 1'b1) begin
        shift_hz += (leg % 2 == 0) ? 200.0e3 : -200.0e3;
        set_shift(shift_hz);
        #500000;
      end
      wait_lock($sformatf("after hop %0d", leg + 1), lock_ns);
      #5000000;
    end
    $display("  %0d hops down, %0d up, shift %0.1f MHz", hops_down, hops_up, shift_hz / 1.0e6);
    check(hops_down + hops_up >= 4, "fewer than four hops");
    check(cal_fail === 1'b0, "CAL_FAIL during drift");
    check(lock === 1'b1, "no lock after the drift");
    apb_write(KI, 16'h0092);
    end_case();

    begin_case("reference 100 -> 80 MHz while locked (case 1)");
    set_shift(0.0);
    apb_write(CMD, 16'h0001);
    `WAIT_FOR(lock === 1'b0, 1000, "lock to fall on a restart")
    wait_lock("before the step", lock_ns);
    #5000000;
    ref_half = REF_HALF_80;
    start_ns = $realtime / 1000.0;
    `WAIT_FOR(lock === 1'b0, 10000, "lock to fall at 80 MHz")
    $display("  lock fell %0.2f us after the step", $realtime / 1.0e6 - start_ns / 1000.0);
    `WAIT_FOR(cal_fail === 1'b1, 100000, "CAL_FAIL at 80 MHz")
    #2000000;
    apb_read(STATUS, data);
    check(data[7:4] == STATE_CAL_FAIL && data[1] == 1'b1, "STATUS after the step");
    ref_half = REF_HALF_100;
    apb_write(CMD, 16'h0001);
    `WAIT_FOR(cal_fail === 1'b0, 1000, "CAL_FAIL to clear on a restart")
    wait_lock("after a restart at 100 MHz", lock_ns);
    end_case();

    begin_case("slow reference from reset");
    #1000;
    slow_ref_case = 1'b1;
    ref_half = REF_HALF_80;
    power_on_reset(1000);
    `WAIT_FOR(cal_fail === 1'b1, 100000, "CAL_FAIL at 80 MHz")
    check(lock === 1'b0, "lock at 80 MHz");
    #20000000;
    check(cal_fail === 1'b1 && lock === 1'b0 && pfd_en === 1'b0, "CAL_FAIL not held");
    apb_read(STATUS, data);
    check(data[7:4] == STATE_CAL_FAIL && data[1] == 1'b1 && data[0] == 1'b0,
          "STATUS after CAL_FAIL");
    end_case();
    ref_half = REF_HALF_100;

    // every point starts from reset at band 8, where the watchdog's limit of 16 divider cycles
    // between heartbeats falls at f_div/8 and its slow threshold at f_div/6. Above f_div/6 the
    // band search's counts must fail, below it the watchdog.
    begin_case("slow references f_div/20 to f_div/4 (R-20, R-25)");
    rst_n = 1'b0;
    presetn = 1'b0;
    #500000;
    divider_frequency(f_div);
    $display("  f_div %0.2f MHz at band 8, mid code", f_div / 1.0e6);
    slow_points.delete();
    for (int k = 0; k < 25; k++) slow_points.push_back(f_div / 20.0 * 5.0 ** (k / 24.0));
    slow_points.push_back(18.7e6);
    slow_points.push_back(12.6e6);
    slow_points.push_back(12.65e6);
    slow_points.push_back(f_div / 8.0 * 0.99);
    slow_points.push_back(f_div / 8.0 * 1.01);
    slow_points.push_back(f_div / 6.0 * 0.99);
    slow_points.push_back(f_div / 6.0 * 1.01);
    slow_ref_case = 1'b1;
    foreach (slow_points[i]) begin
      string what, outcome;
      what = $sformatf("at %0.2f MHz (f_div/%0.2f)", slow_points[i] / 1.0e6,
                       f_div / slow_points[i]);
      ref_half = $rtoi(0.5e12 / slow_points[i]);
      power_on_reset(200);
      start_ns = $realtime / 1000.0;
      `WAIT_FOR(cal_fail === 1'b1, 4000.0 * 2.0 * ref_half / 1000.0 + 20000.0,
                {"CAL_FAIL ", what})
      lock_ns = $realtime / 1000.0 - start_ns;
      ref_lost_rises = 0;
      cal_fail_falls = 0;
      #((64 * 2 * ref_half) + 2000000);
      check(ref_lost_rises == 0 && cal_fail_falls == 0 && cal_fail === 1'b1
            && ref_lost === 1'b0 && lock === 1'b0 && pfd_en === 1'b0,
            {"CAL_FAIL not held steady ", what});
      apb_read(STATUS, data);
      check(data[7:4] == STATE_CAL_FAIL && data[3] == 1'b0 && data[1:0] == 2'b10,
            {"STATUS ", what});
      if (cal_fail !== 1'b1)         outcome = "no CAL_FAIL";
      else if (dut.ref_slow === 1'b1) outcome = "CAL_FAIL from the watchdog";
      else                            outcome = "CAL_FAIL from the band search";
      $display("  %6.2f MHz (f_div/%5.2f): %s after %0.1f us", slow_points[i] / 1.0e6,
               f_div / slow_points[i], outcome, lock_ns / 1000.0);
    end
    $display("  %0d slow references", slow_points.size());

    // a slow reference that then stops is reported lost
    ref_on = 1'b0;
    `WAIT_FOR(ref_lost === 1'b1 && mon_flag === 1'b1, 20000, "ref_lost after a slow reference stopped")
    end_case();
    ref_on = 1'b1;
    ref_half = REF_HALF_100;

    begin_case("reference absent at power-up");
    ref_on = 1'b0;
    power_on_reset(1000);
    #1000000;
    check(ref_lost === 1'b1 && mon_flag === 1'b1 && lock === 1'b0, "flags without a reference");
    check(unknown_outputs() == "", {"unknown output without a reference:", unknown_outputs()});
    ref_on = 1'b1;
    #1000000;
    check(ref_lost === 1'b0, "ref_lost still high 1 us after the reference started");
    wait_lock("after the reference started", lock_ns);
    end_case();

    $display("results");
    foreach (results[i]) $display("  %s", results[i]);
    $display("failures = %0d", failures);
    $display("slow_ref_errors = %0d", slow_ref_errors);
    $finish;
  end

endmodule
