`timescale 1ps / 1fs

module korclk_analog_rn (
  input  logic         ref_clk,
  input  logic [3:0]   band,
  input  logic [254:0] therm,
  input  logic         dith,
  input  logic         mod,
  input  logic         r33,
  input  logic         pfd_en,
  input  logic [63:0]  vco_offset,
  output logic         clk_div,
  output logic         bb_early
);

  logic [127:0] segment;
  logic [5:0]   cycles;
  logic         strobe;

  pump_rn pump (.ref_clk, .clk_div, .pfd_en, .r33, .segment);

  // vco_offset is a frequency step in Hz as $realtobits; left open it is zero
  vco_rn vco (.band, .therm, .dith, .segment, .cycles, .offset(vco_offset), .strobe);

  div_rn divider (.strobe, .mod, .cycles, .clk_div);

  bbpd_rn bbpd (.ref_clk, .clk_div, .bb_early);

endmodule
