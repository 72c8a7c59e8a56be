`timescale 1ps / 1ps

module reset_tb;

  localparam int RUN_NS = 60000;

  logic clk_ref = 1'b0, pclk = 1'b0;
  always #5000 clk_ref = ~clk_ref;
  always #12345 pclk = ~pclk;

  // every input starts unknown, as at power-up
  logic         rst_n, presetn;
  logic         psel, penable, pwrite;
  logic [5:0]   paddr;
  logic [15:0]  pwdata;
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

  int failures = 0, samples = 0;
  bit watching = 1'b0;
  string phase_name;

  // Icarus reports $isunknown true for a wide concatenation of known outputs, so each output
  // is reduced on its own
  function automatic string unknown_outputs();
    string names;
    names = "";
    if ((^band) === 1'bx) names = {names, " band"};
    if ((^therm) === 1'bx) names = {names, " therm"};
    if ((^{dith, mod, r33, pfd_en}) === 1'bx) names = {names, " dith/mod/r33/pfd_en"};
    if ((^{lock, cal_fail, mon_flag, ref_lost}) === 1'bx) names = {names, " flags"};
    if ((^{prdata, pready, pslverr}) === 1'bx) names = {names, " apb"};
    return names;
  endfunction

  task automatic sample();
    string names;
    if (!watching) return;
    samples++;
    names = unknown_outputs();
    if (names != "") begin
      failures++;
      if (failures <= 5) $display("  fail %s: unknown%s at %0.3f us", phase_name, names,
                                  $realtime / 1.0e6);
    end
  endtask

  always @(posedge clk_ref) sample();
  always @(negedge clk_ref) sample();
  always @(posedge pclk) sample();

  task automatic apb_read(input logic [5:0] addr);
    @(posedge pclk);
    #1 psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = addr;
    @(posedge pclk);
    #1 penable = 1'b1;
    @(posedge pclk);
    #1 psel = 1'b0; penable = 1'b0;
  endtask

  initial begin
    #1000;
    rst_n = 1'b0;
    presetn = 1'b0;
    {psel, penable, pwrite, paddr, pwdata} = '0;

    // outputs known while reset is held
    #200000;
    phase_name = "in reset";
    watching = 1'b1;
    #800000;

    // release after a rising and after a falling reference edge
    for (int phase = 0; phase < 2; phase++) begin
      phase_name = (phase == 0) ? "after a release on a rising edge"
                                : "after a release on a falling edge";
      if (phase == 0) @(posedge clk_ref);
      else            @(negedge clk_ref);
      #1000;
      rst_n = 1'b1;
      presetn = 1'b1;
      #(RUN_NS * 1000 / 2);
      for (int addr = 0; addr < 64; addr += 4) apb_read(6'(addr));
      apb_read(6'h01);
      #(RUN_NS * 1000 / 2);
      phase_name = "in reset";
      rst_n = 1'b0;
      presetn = 1'b0;
      #1000000;
    end

    // rst_n released while presetn is held: the logic must wait for its configuration from
    // pclk and take it once presetn is released
    phase_name = "after a release of rst_n with presetn held";
    @(posedge clk_ref);
    #1000;
    rst_n = 1'b1;
    #10000000;
    if (dut.config_valid !== 1'b0 || pfd_en !== 1'b0 || dut.state !== 4'd0) begin
      failures++;
      $display("  fail %s: left idle without a configuration", phase_name);
    end
    phase_name = "after presetn followed rst_n";
    presetn = 1'b1;
    for (int addr = 0; addr < 64; addr += 4) apb_read(6'(addr));
    #10000000;
    if (dut.config_valid !== 1'b1 || dut.state === 4'd0) begin
      failures++;
      $display("  fail %s: configuration not taken", phase_name);
    end

    $display("%0d samples, %0d with an unknown output", samples, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
