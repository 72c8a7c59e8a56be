`timescale 1ps / 1ps

module integral #(
  parameter int F = 11
) (
  input  logic           clk_ref,
  input  logic           clk_log,
  input  logic           rst_n,
  input  logic           bb_early,
  input  logic           hold,
  input  logic           load,
  input  logic [8+F-1:0] preset,
  input  logic [3:0]     ki,
  input  logic           hop_enable,
  input  logic [3:0]     band,
  input  logic           locked,
  output logic [254:0]   therm,
  output logic           dith,
  output logic [8+F-1:0] acc,
  output logic [1:0]     decisions,
  output logic           decisions_valid,
  output logic           hop_up,
  output logic           hop_down,
  output logic           hop_fail
);

  localparam int W = 8 + F;
  localparam logic [W-1:0] TOP = {W{1'b1}};
  localparam logic [W-1:0] MID = W'(128) << F;
  localparam int HOP_EDGE = 8;
  localparam int HOP_STEP = 148;
  localparam int BLANK_CYCLES = 255;
  localparam int HELD_LOCK_CYCLES = 1024;

  // decisions on the falling edge of clk_ref
  logic early_first, early_second;

  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) {early_first, early_second} <= 2'b01;
    else        {early_first, early_second} <= {early_second, bb_early};

  // both decisions are registered in clk_log before the adder, because the half-cycle path from
  // the falling edge misses timing at ss. The first pair after reset can hold a reset value, and a
  // pair taken during load or hold would move the code a cycle after the release, so both are dropped.
  logic armed;

  always_ff @(posedge clk_log or negedge rst_n)
    if (!rst_n) begin
      armed           <= 1'b0;
      decisions       <= 2'b01;
      decisions_valid <= 1'b0;
    end else begin
      armed           <= 1'b1;
      decisions       <= {early_first, early_second};
      decisions_valid <= armed & ~load & ~hold;
    end

  // step size
  logic [4:0]   shift;
  logic [W:0]   step;

  always_comb begin
    shift = (5'(ki) > 5'(F + 1)) ? 5'(F + 1) : 5'(ki);
    step  = (W+1)'(1) << (5'(F + 1) - shift);
  end

  // saturating update
  // conditional operators are used rather than if/else, so that an unknown decision or control
  // input reaches acc instead of being taken as a late decision.
  logic [W-1:0] acc_down, acc_up, acc_step, acc_loop;
  logic         split;

  assign acc_down = ({1'b0, acc} < step) ? '0 : W'({1'b0, acc} - step);
  assign acc_up   = ({1'b0, acc} > {1'b0, TOP} - step) ? TOP : W'({1'b0, acc} + step);
  assign split    = decisions[1] ^ decisions[0];
  assign acc_step = decisions[0] ? acc_down : acc_up;
  assign acc_loop = (hold | ~decisions_valid | split) ? acc : acc_step;

  // band hop
  logic [7:0]  code;
  logic [7:0]  blank;
  logic [10:0] held;
  logic [1:0]  hops;
  logic        near_low, near_high, hop_wanted, hop_blocked;

  assign code        = acc[W-1:F];
  assign near_low    = code < 8'(HOP_EDGE);
  assign near_high   = code > 8'(255 - HOP_EDGE);
  assign hop_wanted  = hop_enable & ~hold & ~load & (blank == '0) & (near_low | near_high);
  assign hop_blocked = (near_low & (band == 4'd0)) | (near_high & (band == 4'd15)) | (hops == 2'd2);

  // the code is reloaded one edge after the request, on the edge where the band moves, so
  // that the two steps cancel instead of kicking the phase for a cycle.
  logic [W-1:0] acc_n, acc_hop;

  assign acc_hop = hop_down ? (W'(HOP_STEP) << F) : (W'(255 - HOP_STEP) << F);
  assign acc_n   = load ? preset : (hop_up | hop_down) ? acc_hop : acc_loop;

  always_ff @(posedge clk_log or negedge rst_n)
    if (!rst_n) begin
      hop_up   <= 1'b0;
      hop_down <= 1'b0;
      hop_fail <= 1'b0;
      hops     <= '0;
      blank    <= '0;
      held     <= '0;
    end else begin
      hop_up   <= hop_wanted & ~hop_blocked & near_high;
      hop_down <= hop_wanted & ~hop_blocked & near_low;
      hop_fail <= hop_wanted & hop_blocked;

      if (hop_wanted && !hop_blocked)
        blank <= 8'(BLANK_CYCLES);
      else if (blank != '0)
        blank <= blank - 8'd1;

      // hop count cleared by a held lock
      held <= locked ? ((held == 11'(HELD_LOCK_CYCLES)) ? held : held + 11'd1) : '0;
      if (!hop_enable || held == 11'(HELD_LOCK_CYCLES))
        hops <= '0;
      else if (hop_wanted && !hop_blocked)
        hops <= hops + 2'd1;
    end

  // thermometer and dither
  function automatic logic [254:0] thermometer(input logic [7:0] n);
    return ~({255{1'b1}} << n);
  endfunction

  logic [F-1:0] dsm;
  logic [F:0]   dsm_sum;

  assign dsm_sum = {1'b0, dsm} + {1'b0, acc_n[F-1:0]};

  always_ff @(posedge clk_log or negedge rst_n)
    if (!rst_n) begin
      acc   <= MID;
      therm <= thermometer(8'd128);
      dsm   <= '0;
      dith  <= 1'b0;
    end else begin
      acc          <= acc_n;
      therm        <= thermometer(acc_n[W-1:F]);
      {dith, dsm}  <= dsm_sum;
    end

endmodule
