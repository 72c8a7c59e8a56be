`timescale 1ps / 1ps

module monitor (
  input  logic        clk_log,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        ref_lost,
  input  logic [11:0] half_total,
  input  logic [7:0]  window,
  output logic        offset_flag,
  output logic [13:0] count
);

  // a sub-count is 1024 reference cycles (512 logic cycles), nominally 512 edges of div/2
  localparam int SUB_CYCLES = 512;
  localparam int SUB_TARGET = 512;

  logic [1:0]  lost_stages;
  logic [8:0]  timer;
  logic [11:0] start_total;
  logic [10:0] subs [8];
  logic [3:0]  filled;
  logic [13:0] sum;

  wire        outage = lost_stages[1];
  wire [10:0] sub_count = 11'(half_total - start_total);
  wire [13:0] sum_next = sum + 14'(sub_count) - ((filled == 4'd8) ? 14'(subs[7]) : 14'd0);
  wire [3:0]  filled_next = (filled == 4'd8) ? filled : filled + 4'd1;
  wire [14:0] expected = 15'(filled_next) * 15'(SUB_TARGET);
  wire [14:0] error = ({1'b0, sum_next} > expected) ? {1'b0, sum_next} - expected
                                                    : expected - {1'b0, sum_next};

  always_ff @(posedge clk_log or negedge rst_n)
    if (!rst_n) begin
      lost_stages <= '0;
      timer       <= 9'(SUB_CYCLES - 1);
      start_total <= '0;
      filled      <= '0;
      sum         <= '0;
      offset_flag <= 1'b0;
      count       <= '0;
      for (int i = 0; i < 8; i++) subs[i] <= '0;
    end else begin
      lost_stages <= {lost_stages[0], ref_lost};
      timer       <= timer - 9'd1;

      if (restart) begin
        // what was judged before lock belongs to the acquisition, so the flag starts clear
        timer       <= 9'(SUB_CYCLES - 1);
        start_total <= half_total;
        filled      <= '0;
        sum         <= '0;
        offset_flag <= 1'b0;
      end else if (outage) begin
        // the sub-count that spans an outage is dropped and earlier ones are kept
        timer       <= 9'(SUB_CYCLES - 1);
        start_total <= half_total;
      end else if (timer == '0) begin
        timer       <= 9'(SUB_CYCLES - 1);
        start_total <= half_total;
        subs[0]     <= sub_count;
        for (int i = 1; i < 8; i++) subs[i] <= subs[i - 1];
        sum         <= sum_next;
        filled      <= filled_next;
        if (filled_next >= 4'd5) offset_flag <= error > 15'(window);
        if (filled_next == 4'd8) count <= sum_next;
      end
    end

endmodule
