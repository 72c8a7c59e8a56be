`timescale 1ps / 1ps

module watchdog (
  input  logic clk_div,
  input  logic rst_div_n,
  input  logic heartbeat,
  output logic ref_lost
);

  localparam int TIMEOUT = 16;
  localparam int BEATS_TO_CLEAR = 4;

  logic [2:0] beat_stages;
  logic [4:0] quiet_cycles;
  logic [2:0] beats_seen;

  wire beat = beat_stages[2] ^ beat_stages[1];

  always_ff @(posedge clk_div or negedge rst_div_n)
    if (!rst_div_n) begin
      beat_stages  <= '0;
      quiet_cycles <= '0;
      beats_seen   <= '0;
      ref_lost     <= 1'b1;
    end else begin
      beat_stages <= {beat_stages[1:0], heartbeat};

      if (beat) begin
        quiet_cycles <= '0;
        if (beats_seen == 3'(BEATS_TO_CLEAR - 1)) ref_lost <= 1'b0;
        else                                      beats_seen <= beats_seen + 3'd1;
      end else if (quiet_cycles == 5'(TIMEOUT - 1)) begin
        ref_lost   <= 1'b1;
        beats_seen <= '0;
      end else begin
        quiet_cycles <= quiet_cycles + 5'd1;
      end
    end

endmodule
