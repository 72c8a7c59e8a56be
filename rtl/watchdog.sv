`timescale 1ps / 1ps

module watchdog (
  input  logic clk_div,
  input  logic rst_div_n,
  input  logic heartbeat,
  output logic ref_lost,
  output logic ref_slow
);

  // divider cycles
  // SLOW_GAP sits below TIMEOUT by more than the synchroniser's jitter, so a reference whose gaps
  // straddle TIMEOUT is known slow before they trip it. A slow reference waits for SLOW_TIMEOUT,
  // because ref_lost on every long gap would restart the sequencer without end.
  localparam int TIMEOUT = 16;
  localparam int SLOW_GAP = 12;
  localparam int SLOW_TIMEOUT = 1023;

  // beats
  localparam int BEATS_TO_CLEAR = 4;
  localparam int BEATS_TO_SLOW = 4;

  logic [2:0] beat_stages;
  logic [9:0] quiet_cycles;
  logic [2:0] beats_seen, slow_beats, fast_beats;

  wire beat      = beat_stages[2] ^ beat_stages[1];
  wire in_limit  = quiet_cycles < 10'(TIMEOUT);
  wire slow_beat = quiet_cycles >= 10'(SLOW_GAP - 1);
  wire slow_next = ref_slow ? !(fast_beats == 3'(BEATS_TO_CLEAR - 1) && !slow_beat)
                            : (slow_beats == 3'(BEATS_TO_SLOW - 1) && slow_beat);

  always_ff @(posedge clk_div or negedge rst_div_n)
    if (!rst_div_n) begin
      beat_stages  <= '0;
      quiet_cycles <= '0;
      beats_seen   <= '0;
      slow_beats   <= '0;
      fast_beats   <= '0;
      ref_lost     <= 1'b1;
      ref_slow     <= 1'b0;
    end else begin
      beat_stages <= {beat_stages[1:0], heartbeat};

      if (beat) begin
        quiet_cycles <= '0;

        // slow or fast, each after a run of beats
        if (slow_beat) begin
          fast_beats <= '0;
          if (slow_beats != 3'(BEATS_TO_SLOW - 1)) slow_beats <= slow_beats + 3'd1;
        end else begin
          slow_beats <= '0;
          if (fast_beats != 3'(BEATS_TO_CLEAR - 1)) fast_beats <= fast_beats + 3'd1;
        end
        ref_slow <= slow_next;

        // present, after a run of beats within the limit or any beat of a slow reference
        if (in_limit) begin
          if (beats_seen == 3'(BEATS_TO_CLEAR - 1)) ref_lost <= 1'b0;
          else                                      beats_seen <= beats_seen + 3'd1;
        end else begin
          beats_seen <= '0;
        end
        if (slow_next && quiet_cycles < 10'(SLOW_TIMEOUT)) ref_lost <= 1'b0;
      end else begin
        if (quiet_cycles != 10'(SLOW_TIMEOUT)) quiet_cycles <= quiet_cycles + 10'd1;
        if (quiet_cycles == 10'(TIMEOUT - 1)) begin
          beats_seen <= '0;
          if (!ref_slow) ref_lost <= 1'b1;
        end
        if (quiet_cycles == 10'(SLOW_TIMEOUT - 1)) ref_lost <= 1'b1;
      end
    end

endmodule
