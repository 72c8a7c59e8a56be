`timescale 1ps / 1ps

module lock_detect #(
  parameter int COUNT_TOLERANCE = 2,
  parameter int DECLARE_TOLERANCE = 1
) (
  input  logic        clk_log,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        locked,
  input  logic [1:0]  decisions,
  input  logic        decisions_valid,
  input  logic [7:0]  code,
  input  logic [13:0] div_total,
  output logic        good,
  output logic        lost,
  output logic [13:0] count,
  output logic        count_valid
);

  // a window of 128 logic cycles holds 256 reference cycles and 256 decisions
  localparam int WINDOW_CYCLES = 128;
  localparam logic [13:0] TARGET = 14'd256;
  localparam logic [8:0] EARLY_LOW  = 9'd64;
  localparam logic [8:0] EARLY_HIGH = 9'd192;

  logic [6:0]  timer;
  logic [13:0] start_total, expected_total;
  logic [8:0]  early_count;
  logic        code_ok, was_unbalanced, spanned;

  // the count is judged against the total expected since the gear shift began, so a slip of any
  // size or rate keeps growing until it leaves the tolerance. The subtraction wraps at the counter
  // width, which is far wider than the tolerance.
  wire [13:0] window_count = div_total - start_total;
  wire [13:0] total_count  = div_total - expected_total;
  // lock is declared on two or more windows within 1 count and held within 2, because one window
  // within 2 passes a 0.5 % slip (1.3 counts) and a loop that cannot hold lock would be declared
  // locked again after every band search
  wire [13:0] tolerance    = locked ? 14'(COUNT_TOLERANCE) : 14'(DECLARE_TOLERANCE);
  wire        count_ok = (total_count >= TARGET - tolerance) && (total_count <= TARGET + tolerance);
  wire        balanced = (early_count >= EARLY_LOW) && (early_count <= EARLY_HIGH);

  always_ff @(posedge clk_log or negedge rst_n)
    if (!rst_n) begin
      timer          <= 7'(WINDOW_CYCLES - 1);
      start_total    <= '0;
      expected_total <= '0;
      early_count    <= '0;
      code_ok        <= 1'b0;
      was_unbalanced <= 1'b0;
      spanned        <= 1'b0;
      good           <= 1'b0;
      lost           <= 1'b0;
      count          <= '0;
      count_valid    <= 1'b0;
    end else begin
      good        <= 1'b0;
      lost        <= 1'b0;
      count_valid <= 1'b0;

      if (!enable) begin
        timer          <= 7'(WINDOW_CYCLES - 1);
        start_total    <= div_total;
        expected_total <= div_total;
        early_count    <= '0;
        code_ok        <= 1'b1;
        was_unbalanced <= 1'b0;
        spanned        <= 1'b0;
      end else begin
        if (decisions_valid)
          early_count <= early_count + 9'(decisions[1]) + 9'(decisions[0]);
        if (code < 8'd8 || code > 8'd247)
          code_ok <= 1'b0;
        timer <= timer - 7'd1;

        if (timer == '0) begin
          count       <= window_count;
          count_valid <= 1'b1;
          good        <= count_ok && balanced && code_ok;
          // a count miss means the loop slips, so the band search must run again
          lost           <= !count_ok || (!balanced && was_unbalanced);
          was_unbalanced <= !balanced;
          start_total    <= div_total;
          early_count    <= '0;
          code_ok        <= 1'b1;
          expected_total <= expected_total + TARGET;
          spanned        <= 1'b1;

          // the first window can drop lock but never declare it
          if (!spanned) good <= 1'b0;
        end
      end
    end

endmodule
