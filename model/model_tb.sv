`timescale 1ps / 1fs

module model_tb #(
  parameter bit SETTLE = 1'b0
);

  localparam real REF_PS    = 10000.0;
  localparam real WINDOW_PS = 8192.0 * REF_PS;
  localparam real PCLK_PS   = 37000.0;

  localparam logic [5:0] CTRL = 6'h00, KI = 6'h08, STATUS = 6'h18, CODE = 6'h1C,
                         MON_COUNT = 6'h20;

  logic         ref_clk, rst_n, presetn, pclk;
  logic         psel, penable, pwrite, pready, pslverr;
  logic [5:0]   paddr;
  logic [15:0]  pwdata, prdata;
  logic [3:0]   band;
  logic [254:0] therm;
  logic         dith, mod, r33, pfd_en, lock, cal_fail, mon_flag, ref_lost;
  wire          clk_div, bb_early;

  korclk_analog_rn analog (
    .ref_clk, .band, .therm, .dith, .mod, .r33, .pfd_en, .vco_offset('0), .clk_div, .bb_early
  );

  // reference with outage and phase modulation
  bit  ref_on = 1'b1;
  real ref_start_ps = 2500.0;
  int  tone_count = 0;
  real tone_hz[32], tone_ps[32], tone_rad[32];
  real pm_from_ps = 1.0e30;

  function real modulation(input real t_ps);
    real sum;
    sum = 0.0;
    if (t_ps >= pm_from_ps)
      for (int i = 0; i < tone_count; i++)
        sum += tone_ps[i] * $sin(6.283185307179586 * tone_hz[i] * t_ps * 1.0e-12 + tone_rad[i]);
    return sum;
  endfunction

  bit  ref_ready = 1'b0;

  initial begin
    real grid, edge_ps;
    ref_clk = 1'b0;
    wait (ref_ready);
    grid = ref_start_ps;
    forever begin
      edge_ps = grid + modulation(grid);
      if (edge_ps > $realtime) #(edge_ps - $realtime);
      if (ref_on) ref_clk = 1'b1;
      #(0.5 * REF_PS);
      ref_clk = 1'b0;
      grid += REF_PS;
    end
  end

  initial begin
    pclk = 1'b0;
    forever #(0.5 * PCLK_PS) pclk = ~pclk;
  end

  // edge trace
  int  trace_fd;
  bit  tracing = 1'b0;

  always @(posedge ref_clk) if (tracing) $fdisplay(trace_fd, "r %.4f", $realtime);
  always @(posedge clk_div) if (tracing) $fdisplay(trace_fd, "d %.4f", $realtime);

  task automatic trace(input real span_ps);
    string file;
    if (!$value$plusargs("trace=%s", file)) $fatal(1, "model_tb: +trace=FILE needed");
    trace_fd = $fopen(file, "w");
    if (trace_fd == 0) $fatal(1, "model_tb: cannot write %s", file);
    tracing = 1'b1;
    #(span_ps);
    tracing = 1'b0;
    $fclose(trace_fd);
  endtask

  // tones: one "frequency_hz amplitude_ps phase_rad" line each
  task automatic read_tones();
    string file;
    int fd;
    real f, amplitude, phase;
    tone_count = 0;
    if (!$value$plusargs("tones=%s", file)) $fatal(1, "model_tb: +tones=FILE needed");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", file);
    while ($fscanf(fd, "%f %f %f", f, amplitude, phase) == 3) begin
      tone_hz[tone_count]  = f;
      tone_ps[tone_count]  = amplitude;
      tone_rad[tone_count] = phase;
      tone_count++;
    end
    $fclose(fd);
    if (tone_count == 0) $fatal(1, "model_tb: no tones in %s", file);
  endtask

  function real us(input real t_ps);
    return t_ps * 1.0e-6;
  endfunction

  // every run stops by its own stop time
  initial begin
    real limit_us;
    if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 3000.0;
    #(limit_us * 1.0e6);
    $display("fail: stop time of %.0f us reached", limit_us);
    $finish;
  end

  if (SETTLE) begin : lone_integral

    // the integral path alone, preset in its final band, for the settling comparison
    localparam int F = 11;

    logic clk_log, integral_rst_n, load;
    logic [8+F-1:0] preset;
    logic [3:0]  ki;

    integral #(.F(F)) u_integral (
      .clk_ref(ref_clk), .clk_log, .rst_n(integral_rst_n), .bb_early, .hold(1'b0), .load,
      .preset, .ki, .hop_enable(1'b0), .band, .locked(1'b0), .therm, .dith,
      .acc(), .decisions(), .decisions_valid(), .hop_up(), .hop_down(), .hop_fail()
    );

    always @(posedge ref_clk) clk_log = ~clk_log;

    initial begin
      int raw, settle_band, cycles, ratio, k;
      real start_error_ps, t_last_div;

      if (!$value$plusargs("preset_raw=%d", raw)) $fatal(1, "model_tb: +preset_raw needed");
      if (!$value$plusargs("band=%d", settle_band)) $fatal(1, "model_tb: +band needed");
      if (!$value$plusargs("start_error_ps=%f", start_error_ps)) start_error_ps = 50.0;
      if (!$value$plusargs("cycles=%d", cycles)) cycles = 150;
      if (!$value$plusargs("ratio=%d", ratio)) ratio = 32;
      if (!$value$plusargs("ki=%d", k)) k = 8;

      ref_on  = 1'b0;
      band    = 4'(settle_band);
      mod     = (ratio == 32);
      r33     = (ratio == 33);
      pfd_en  = 1'b0;
      ki      = 4'(k);
      preset  = (8+F)'(raw);
      load    = 1'b1;
      clk_log = 1'b0;
      integral_rst_n = 1'b0;
      #1000 integral_rst_n = 1'b1;
      #1000 clk_log = 1'b1;
      #1000 clk_log = 1'b0;
      load = 1'b0;

      // the reference starts start_error_ps ahead of the third divider edge
      @(posedge clk_div);
      @(posedge clk_div);
      t_last_div = $realtime;
      ref_start_ps = t_last_div + ratio * 1.0e12 / analog.vco.f_static - start_error_ps;
      ref_on = 1'b1;
      ref_ready = 1'b1;
      pfd_en = 1'b1;
      $display("settle_code = %.5f", real'(raw) / real'(1 << F));
      $display("settle_frequency_hz = %.1f", analog.vco.f_static);
      trace(ref_start_ps - $realtime + (cycles - 0.5) * REF_PS);
      $finish;
    end

  end else begin : whole_logic

    korclk_logic dut (
      .clk_ref(ref_clk), .rst_n, .clk_div, .bb_early, .pclk, .presetn, .psel, .penable, .pwrite,
      .paddr, .pwdata, .prdata, .pready, .pslverr, .band, .therm, .dith, .mod, .r33, .pfd_en,
      .lock, .cal_fail, .mon_flag, .ref_lost
    );

    // apb master
    task automatic apb(input bit write, input logic [5:0] addr, input logic [15:0] data,
                       output logic [15:0] result);
      @(posedge pclk);
      #1000 {psel, penable, pwrite, paddr, pwdata} = {1'b1, 1'b0, write, addr, data};
      @(posedge pclk);
      #1000 penable = 1'b1;
      do @(posedge pclk); while (pready !== 1'b1);
      result = prdata;
      if (pslverr !== 1'b0) $display("note: apb %s at 0x%02h answered pslverr", write ? "write" : "read", addr);
      #1000 {psel, penable} = 2'b00;
    endtask

    task automatic apb_write(input logic [5:0] addr, input logic [15:0] data);
      logic [15:0] unused;
      apb(1'b1, addr, data, unused);
    endtask

    task automatic apb_read(input logic [5:0] addr, output logic [15:0] data);
      apb(1'b0, addr, 16'h0000, data);
    endtask

    // flags raised while locked
    bit watch_flags;
    int false_flags;
    wire flagged_locked = lock & mon_flag;

    always @(posedge flagged_locked) if (watch_flags) begin
      false_flags++;
      $display("note: mon_flag high while locked at %.3f us", us($realtime));
    end

    // code at the last gear step
    int  ki_trk;
    real gear_code, gear_time;
    bit  gear_seen;

    logic [3:0] ki_seen;

    // ki can glitch within a time step, so it is read one picosecond after it moves
    always @(dut.ki) begin
      #1;
      if (dut.ki !== ki_seen) begin
        if (dut.ki == 4'(ki_trk) && ki_seen !== 4'bx) begin
          gear_code = code_now();
          gear_time = $realtime;
          gear_seen = 1'b1;
        end
        ki_seen = dut.ki;
      end
    end

    function real code_now();
      return real'(dut.acc) / real'(64'd1 << ($bits(dut.acc) - 8));
    endfunction

    real t_release, t_lock;
    int  ratio;

    task automatic wait_lock(input real limit_ps, output bit locked);
      locked = 1'b0;
      fork
        begin
          wait (lock === 1'b1);
          locked = 1'b1;
        end
        #(limit_ps);
      join_any
      disable fork;
      t_lock = $realtime;
    endtask

    task automatic wait_unlock(output bit locked);
      locked = 1'b1;
      fork
        begin
          wait (lock === 1'b0);
          locked = 1'b0;
        end
        #(10.0e6);
      join_any
      disable fork;
    endtask

    task automatic status(input string label);
      logic [15:0] word, code;
      apb_read(STATUS, word);
      apb_read(CODE, code);
      $display("%s_band = %0d", label, word[11:8]);
      $display("%s_code = %0d", label, code[7:0]);
      $display("%s_state = %0d", label, word[7:4]);
      $display("%s_cal_fail = %0d", label, word[1]);
      $display("%s_lock = %0d", label, word[0]);
    endtask

    // whole-window counts of a loop that has held lock for more than a window
    task automatic read_counts(input string label, input int reads, inout int worst);
      logic [15:0] word;
      int error;
      real delay;
      delay = WINDOW_PS + 1.5 * 1024.0 * REF_PS - ($realtime - t_lock);
      if (delay > 0.0) #(delay);
      for (int i = 0; i < reads; i++) begin
        apb_read(MON_COUNT, word);
        error = int'(word[13:0]) - 4096;
        if (lock !== 1'b1) $display("note: %s count read %0d taken out of lock", label, i);
        else if ((error < 0 ? -error : error) > worst) worst = (error < 0 ? -error : error);
        $display("note: %s monitor count %0d", label, word[13:0]);
        #(1024.0 * REF_PS);
      end
    endtask

    task automatic reset_and_start(input int start_ratio, input int ki_word);
      logic [15:0] word;
      rst_n   = 1'b0;
      presetn = 1'b0;
      {psel, penable, pwrite, paddr, pwdata} = '0;
      #100000 presetn = 1'b1;
      apb_write(CTRL, (start_ratio == 33) ? 16'h0003 : 16'h0001);
      if (ki_word >= 0) apb_write(KI, 16'(ki_word));
      apb_read(KI, word);
      ki_trk = int'(word[7:4]);
      if ($realtime < 1.0e6) #(1.0e6 - $realtime);
      rst_n = 1'b1;
      t_release = $realtime;
    endtask

    initial begin
      string scenario;
      bit locked;
      int ki_word, worst, lock_rises;
      real offset_ppm, t_onset, t_return, t_flag, t_low, hold_us, record_us, settle_us;

      if (!$value$plusargs("scenario=%s", scenario)) scenario = "start";
      if (!$value$plusargs("ratio=%d", ratio)) ratio = 32;
      if (!$value$plusargs("ki=%h", ki_word)) ki_word = -1;
      gear_seen = 1'b0;
      watch_flags = 1'b0;
      false_flags = 0;
      worst = 0;

      if (scenario == "noref") ref_on = 1'b0;
      ref_ready = 1'b1;
      reset_and_start(ratio, ki_word);

      // power-up without a reference, which then arrives
      if (scenario == "noref") begin
        t_flag = 1.0e30;
        fork
          begin wait (mon_flag === 1'b1 && ref_lost === 1'b1 && lock === 1'b0); t_flag = $realtime; end
          #(3.0 * WINDOW_PS);
        join_any
        disable fork;
        // a missing flag is a figure, the time watched, so that the row fails rather than the run
        if (t_flag < 1.0e30) $display("noref_flag_us = %.4f", us(t_flag - t_release));
        else $display("noref_flag_watched_us = %.4f", us($realtime - t_release));
        if ($realtime - t_release < 5.0e6) #(5.0e6 - ($realtime - t_release));
        ref_on = 1'b1;
        t_onset = $realtime;
        wait_lock(300.0e6, locked);
        if (locked) $display("noref_lock_us = %.3f", us(t_lock - t_onset));
        status("noref");
        $finish;
      end

      wait_lock(300.0e6, locked);
      if (!locked) begin
        $display("fail: no lock within 300 us of reset release");
        status("start");
        $finish;
      end
      $display("lock_time_us = %.3f", us(t_lock - t_release));
      $display("tracking_ki = %0d", ki_trk);
      if (gear_seen)
        $display("gear_step_us = %.3f", us(gear_time - t_release));

      // start-up, counts, and the rate written away and back
      if (scenario == "start") begin
        watch_flags = 1'b1;
        #(20.0e6);
        if (gear_seen) $display("gear_offset_lsb = %.3f", gear_code - code_now());
        status("start");
        read_counts("start", 4, worst);
        if ($test$plusargs("rates")) begin
          apb_write(CTRL, (ratio == 33) ? 16'h0001 : 16'h0003);
          wait_unlock(locked);
          if (locked) begin
            $display("fail: lock held through the first rate write");
            $finish;
          end
          t_low = $realtime;
          wait_lock(300.0e6, locked);
          if (!locked) begin
            $display("fail: no relock within 300 us of the first rate write");
            $finish;
          end
          $display("rate_relock_us = %.3f", us(t_lock - t_low));
          read_counts("rate", 2, worst);
          apb_write(CTRL, (ratio == 33) ? 16'h0003 : 16'h0001);
          wait_unlock(locked);
          if (locked) begin
            $display("fail: lock held through the second rate write");
            $finish;
          end
          t_low = $realtime;
          wait_lock(300.0e6, locked);
          if (!locked) begin
            $display("fail: no relock within 300 us of the second rate write");
            $finish;
          end
          $display("rate_back_relock_us = %.3f", us(t_lock - t_low));
          read_counts("back", 2, worst);
        end
        $display("count_error = %0d", worst);
        $display("false_flags = %0d", false_flags);
      end

      // an offset that the loop cannot correct, one reference cycle after lock
      else if (scenario == "offset") begin
        if (!$value$plusargs("offset_ppm=%f", offset_ppm)) offset_ppm = 5000.0;
        @(posedge ref_clk);
        force analog.vco.kvp = 0.0;
        force analog.vco.f_static = ratio * 1.0e8 * (1.0 + 1.0e-6 * offset_ppm);
        t_onset = $realtime;
        t_flag = 1.0e30;
        fork
          begin wait (mon_flag === 1'b1); t_flag = $realtime; end
          #(3.0 * WINDOW_PS);
        join_any
        disable fork;
        if (t_flag < 1.0e30) $display("flag_windows = %.4f", (t_flag - t_onset) / WINDOW_PS);
        else $display("fail: no flag within 3 windows of a %.0f ppm offset", offset_ppm);
      end

      // the reference lost for a while and returned
      else if (scenario == "outage") begin
        if (!$value$plusargs("outage_us=%f", hold_us)) hold_us = 1000.0;
        #(20.0e6);
        @(negedge ref_clk);
        ref_on = 1'b0;
        t_onset = $realtime;
        t_flag = 1.0e30;
        t_low = 1.0e30;
        fork
          begin wait (mon_flag === 1'b1); t_flag = $realtime; end
          begin wait (lock === 1'b0); t_low = $realtime; end
        join_none
        #(hold_us * 1.0e6);
        ref_on = 1'b1;
        t_return = $realtime;
        lock_rises = 0;
        fork
          forever @(posedge lock) lock_rises++;
          begin
            wait_lock(300.0e6, locked);
            #(20.0e6);
          end
        join_any
        disable fork;
        if (t_flag < 1.0e30) $display("outage_flag_us = %.4f", us(t_flag - t_onset));
        else $display("outage_flag_watched_us = %.4f", us($realtime - t_onset));
        if (t_low < 1.0e30) $display("outage_lock_low_us = %.4f", us(t_low - t_onset));
        else $display("fail: lock stayed high from the outage to the end of the run");
        if (locked) begin
          $display("outage_relock_us = %.3f", us(t_lock - t_return));
          $display("outage_lock_rises = %0d", lock_rises);
          $display("outage_lock_held = %0d", lock === 1'b1);
        end else $display("fail: no relock within 300 us of the reference's return");
      end

      // phase transfer: tones on the reference, edges traced
      else if (scenario == "transfer") begin
        if (!$value$plusargs("settle_us=%f", settle_us)) settle_us = 10.0;
        if (!$value$plusargs("record_us=%f", record_us)) record_us = 20.0;
        if (!$value$plusargs("hold_us=%f", hold_us)) hold_us = 30.0;
        read_tones();
        #(hold_us * 1.0e6);
        pm_from_ps = $realtime + REF_PS;
        #(settle_us * 1.0e6);
        trace(record_us * 1.0e6);
        $display("transfer_lock = %0d", lock === 1'b1);
      end

      // edges of a locked loop, for its jitter
      else if (scenario == "jitter") begin
        if (!$value$plusargs("settle_us=%f", settle_us)) settle_us = 30.0;
        if (!$value$plusargs("record_us=%f", record_us)) record_us = 40.0;
        #(settle_us * 1.0e6);
        $display("jitter_code = %.4f", code_now());
        trace(record_us * 1.0e6);
        $display("jitter_lock = %0d", lock === 1'b1);
      end

      // the state a while after lock
      else if (scenario == "sweep") begin
        #(20.0e6);
        status("sweep");
      end

      else $display("fail: unknown scenario %s", scenario);
      $finish;
    end

  end

endmodule
