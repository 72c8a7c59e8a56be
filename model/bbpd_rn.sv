`timescale 1ps / 1fs

module bbpd_rn (
  input  logic ref_clk,
  input  logic clk_div,
  output logic bb_early
);
  import rn_pkg::*;

  real balance_ps, resolve_ps, noise_ps;
  real t_ref, t_div;
  int  seed;
  bit  decided;

  initial begin
    balance_ps = param("bb_balance_s", 0.0) * 1.0e12;
    resolve_ps = param("bb_resolve_s", 0.0) * 1.0e12;
    noise_ps   = param("bb_noise_s", 0.0, 1'b0) * 1.0e12;
    seed       = $rtoi(param("bb_seed", 1.0, 1'b0));
    decided    = 1'b0;
    bb_early   = 1'b0;
  end

  // the later rising edge decides while both inputs are high, and the latch rearms once
  // both are low again
  task decide();
    real noise;

    // $dist_normal returns integers, so the draw is in millionths of sigma
    noise = (noise_ps > 0.0) ? noise_ps * 1.0e-6 * $dist_normal(seed, 0, 1000000) : 0.0;
    bb_early <= #(resolve_ps) (t_div - t_ref + noise < balance_ps);
    decided = 1'b1;
  endtask

  always @(posedge ref_clk) begin
    t_ref = $realtime;
    if (clk_div === 1'b1 && !decided) decide();
  end

  always @(posedge clk_div) begin
    t_div = $realtime;
    if (ref_clk === 1'b1 && !decided) decide();
  end

  always @(negedge ref_clk, negedge clk_div)
    if (ref_clk !== 1'b1 && clk_div !== 1'b1) decided = 1'b0;

endmodule
