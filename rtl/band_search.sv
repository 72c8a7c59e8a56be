`timescale 1ps / 1ps

module band_search #(
  parameter int SETTLE_CYCLES = 16,
  // a long-window count within 7 of 1024 puts the target within about 22 MHz of mid fine
  // code, about 10 MHz inside the fine range's half-span of 32 MHz.
  parameter int ACCEPT_COUNTS = 7
) (
  input  logic        clk_log,
  input  logic        rst_n,
  input  logic        start,
  input  logic [13:0] div_total,
  input  logic        hop_up,
  input  logic        hop_down,
  input  logic        open_loop,
  input  logic [3:0]  band_override,
  output logic [3:0]  band,
  output logic        done,
  output logic        fail,
  output logic [13:0] count,
  output logic        count_valid
);

  // short windows are 256 reference cycles (128 logic cycles), long ones 1024
  localparam int SHORT_CYCLES = 128;
  localparam int LONG_CYCLES  = 512;
  localparam logic [13:0] SHORT_TARGET = 14'd256;
  localparam logic [13:0] LONG_TARGET  = 14'd1024;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, FINISH} step_t;

  step_t       step;
  logic [3:0]  band_q;
  logic [1:0]  bit_index;
  logic        rounding;
  logic [9:0]  timer;
  logic [13:0] start_total;
  logic [13:0] lower_count, upper_count;
  logic [3:0]  lower_band;
  logic        upper_exists;

  wire long_window = (bit_index == 2'd0);
  wire [13:0] window_count = div_total - start_total;
  wire [13:0] target = long_window ? LONG_TARGET : SHORT_TARGET;

  function automatic logic [13:0] distance(input logic [13:0] a, input logic [13:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  always_ff @(posedge clk_log or negedge rst_n)
    if (!rst_n) begin
      step         <= IDLE;
      band_q       <= 4'd8;
      bit_index    <= 2'd3;
      rounding     <= 1'b0;
      timer        <= '0;
      start_total  <= '0;
      lower_count  <= '0;
      upper_count  <= '0;
      lower_band   <= '0;
      upper_exists <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      count        <= '0;
      count_valid  <= 1'b0;
    end else begin
      done        <= 1'b0;
      count_valid <= 1'b0;

      case (step)
        IDLE: begin
          if (hop_up && band_q != 4'd15) band_q <= band_q + 4'd1;
          if (hop_down && band_q != 4'd0) band_q <= band_q - 4'd1;
        end

        SETTLE:
          if (timer == '0) begin
            start_total <= div_total;
            timer       <= long_window ? 10'(LONG_CYCLES - 1) : 10'(SHORT_CYCLES - 1);
            step        <= COUNT;
          end else begin
            timer <= timer - 10'd1;
          end

        COUNT:
          if (timer == '0) begin
            count       <= window_count;
            count_valid <= 1'b1;
            step        <= DECIDE;
          end else begin
            timer <= timer - 10'd1;
          end

        DECIDE: begin
          timer <= 10'(SETTLE_CYCLES - 1);
          step  <= SETTLE;
          if (rounding) begin
            if (lower_band == band_q) lower_count <= count;
            else                      upper_count <= count;
            step <= FINISH;
          end else if (!long_window) begin
            if (count > target) band_q[bit_index] <= 1'b0;
            band_q[bit_index - 2'd1] <= 1'b1;
            bit_index <= bit_index - 2'd1;
          end else if (count > target) begin
            // the band below brackets the target from beneath and is counted next
            upper_count  <= count;
            upper_exists <= 1'b1;
            lower_band   <= band_q & 4'b1110;
            band_q[0]    <= 1'b0;
            rounding     <= 1'b1;
          end else begin
            lower_count  <= count;
            lower_band   <= band_q;
            upper_exists <= band_q != 4'd15;
            rounding     <= 1'b1;
            if (band_q == 4'd15) step <= FINISH;
            else                 band_q <= band_q + 4'd1;
          end
        end

        FINISH: begin
          if (upper_exists
              && distance(upper_count, LONG_TARGET) < distance(lower_count, LONG_TARGET)) begin
            band_q <= lower_band + 4'd1;
            fail   <= distance(upper_count, LONG_TARGET) > 14'(ACCEPT_COUNTS);
          end else begin
            band_q <= lower_band;
            fail   <= distance(lower_count, LONG_TARGET) > 14'(ACCEPT_COUNTS);
          end
          done <= 1'b1;
          step <= IDLE;
        end

        default: step <= IDLE;
      endcase

      if (start) begin
        step         <= SETTLE;
        band_q       <= 4'd8;
        bit_index    <= 2'd3;
        rounding     <= 1'b0;
        upper_exists <= 1'b0;
        fail         <= 1'b0;
        timer        <= 10'(SETTLE_CYCLES - 1);
      end
    end

  assign band = open_loop ? band_override : band_q;

endmodule
