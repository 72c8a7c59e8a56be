`timescale 1ps / 1ps

module freq_count (
  input  logic        clk_div,
  input  logic        rst_div_n,
  input  logic        clk_log,
  input  logic        rst_log_n,
  output logic [13:0] div_total,
  output logic [11:0] half_total
);

  // a reference at the watchdog's limit gives 8 divider cycles a reference cycle, so a
  // 1024-cycle window counts up to 8192. The divider count is 14 bits wide so that no such
  // window wraps onto its target.
  function automatic logic [13:0] to_gray(input logic [13:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [13:0] from_gray(input logic [13:0] gray);
    logic [13:0] value;
    value[13] = gray[13];
    for (int i = 12; i >= 0; i--) value[i] = value[i + 1] ^ gray[i];
    return value;
  endfunction

  // counters on the divider clock
  logic [13:0] div_binary, div_gray;
  logic [11:0] half_binary, half_gray;
  logic        half_phase;

  always_ff @(posedge clk_div or negedge rst_div_n)
    if (!rst_div_n) begin
      div_binary  <= '0;
      div_gray    <= '0;
      half_binary <= '0;
      half_gray   <= '0;
      half_phase  <= 1'b0;
    end else begin
      div_binary <= div_binary + 14'd1;
      div_gray   <= to_gray(div_binary + 14'd1);
      half_phase <= ~half_phase;
      if (half_phase) begin
        half_binary <= half_binary + 12'd1;
        half_gray   <= 12'(to_gray(14'(half_binary + 12'd1)));
      end
    end

  // into clk_log
  logic [13:0] div_meta, div_sync;
  logic [11:0] half_meta, half_sync;

  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) begin
      div_meta   <= '0;
      div_sync   <= '0;
      half_meta  <= '0;
      half_sync  <= '0;
      div_total  <= '0;
      half_total <= '0;
    end else begin
      div_meta   <= div_gray;
      div_sync   <= div_meta;
      half_meta  <= half_gray;
      half_sync  <= half_meta;
      div_total  <= from_gray(div_sync);
      half_total <= 12'(from_gray(14'(half_sync)));
    end

endmodule
