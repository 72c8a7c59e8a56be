`timescale 1ps / 1fs

module div_rn (
  input  logic       strobe,
  input  logic       mod,
  output logic [5:0] cycles,
  output logic       clk_div
);
  import rn_pkg::*;

  real  delay_ps;
  logic level;
  int   ratio;

  initial begin
    delay_ps = param("div_delay_s", 0.0) * 1.0e12;
    level    = 1'b0;
    ratio    = 32;
    cycles   = 6'd16;
    clk_div  = 1'b0;
  end

  // the ratio is taken at each rising edge and holds for that whole period
  always @(strobe) begin
    level = ~level;
    if (level) begin
      ratio  = (mod === 1'b0) ? 33 : 32;
      cycles = 6'd16;
    end else begin
      cycles = 6'(ratio - 16);
    end
    clk_div <= #(delay_ps) level;
  end

endmodule
