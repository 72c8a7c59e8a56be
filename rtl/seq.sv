`timescale 1ps / 1ps

module seq #(
  parameter int ACQUIRE_CYCLES = 150,
  parameter int GEAR_STEP_CYCLES = 12
) (
  input  logic       clk_log,
  input  logic       rst_n,
  input  logic       config_valid,
  input  logic       enable,
  input  logic       open_loop,
  input  logic       restart,
  input  logic       slow_ref,
  input  logic [3:0] ki_acq,
  input  logic [3:0] ki_trk,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       hop,
  input  logic       hop_fail,
  input  logic       lock_good,
  input  logic       lock_lost,
  output logic [3:0] state,
  output logic       search_start,
  output logic       pfd_en,
  output logic       hold,
  output logic       load_mid,
  output logic       load_override,
  output logic       hop_enable,
  output logic       detect_enable,
  output logic [3:0] ki,
  output logic       lock_q,
  output logic       lock_set,
  output logic       cal_fail
);

  typedef enum logic [3:0] {
    IDLE     = 4'd0,
    SEARCH   = 4'd1,
    ACQUIRE  = 4'd2,
    SHIFT    = 4'd3,
    TRACK    = 4'd4,
    LOCKED   = 4'd5,
    CAL_FAIL = 4'd6,
    OPEN     = 4'd7
  } state_t;

  state_t     current, next;
  logic [7:0] timer;
  logic       timer_done;

  assign timer_done = (timer == '0);

  wire closed_loop = (current == ACQUIRE) || (current == SHIFT) || (current == TRACK)
                  || (current == LOCKED);
  wire next_tracking = (next == TRACK) || (next == LOCKED);

  always_comb begin
    next = current;
    case (current)
      IDLE:     if (config_valid && enable) begin
                  if (open_loop) next = OPEN;
                  else           next = SEARCH;
                end
      SEARCH:   if (search_done) begin
                  if (search_fail) next = CAL_FAIL;
                  else             next = ACQUIRE;
                end
      ACQUIRE:  if (timer_done) next = SHIFT;
      SHIFT:    if (lock_lost) next = SEARCH;
                else if (timer_done && ki == ki_trk) next = TRACK;
      TRACK:    if (lock_lost) next = SEARCH;
                else if (lock_good) next = LOCKED;
      LOCKED:   if (lock_lost) next = SEARCH;
      CAL_FAIL: ;
      OPEN:     if (!open_loop) next = IDLE;
      default:  next = IDLE;
    endcase

    if (closed_loop) begin
      if (hop_fail) next = CAL_FAIL;
      else if (hop) next = ACQUIRE;
    end

    if (current != IDLE) begin
      if (!enable || (open_loop && current != OPEN)) next = IDLE;
      else if (restart && current != OPEN) next = SEARCH;
    end

    // no band can lock to a slow reference
    if (slow_ref && next != IDLE && next != OPEN) next = CAL_FAIL;
  end

  always_ff @(posedge clk_log or negedge rst_n)
    if (!rst_n) begin
      current <= IDLE;
      timer   <= '0;
      ki      <= 4'd2;
      lock_q  <= 1'b0;
    end else begin
      current <= next;
      lock_q  <= (next == LOCKED);

      if (next != current || next == ACQUIRE && hop) begin
        timer <= (next == ACQUIRE) ? 8'(ACQUIRE_CYCLES - 1) : 8'(GEAR_STEP_CYCLES - 1);
        ki    <= ki_acq;
      end else if (current == SHIFT && timer_done) begin
        // gear shift
        timer <= 8'(GEAR_STEP_CYCLES - 1);
        if (ki < ki_trk)      ki <= ki + 4'd1;
        else if (ki > ki_trk) ki <= ki - 4'd1;
      end else if (!timer_done) begin
        timer <= timer - 8'd1;
      end

      if (next_tracking) ki <= ki_trk;
    end

  assign state         = current;
  assign search_start  = (next == SEARCH) && (current != SEARCH || restart);
  assign lock_set      = (next == LOCKED) && (current != LOCKED);
  assign pfd_en        = closed_loop;
  assign hold          = !closed_loop;
  assign load_mid      = (current == IDLE) || (current == SEARCH);
  assign load_override = (current == OPEN);
  assign hop_enable    = closed_loop;
  // the loop holds phase once acquisition ends, so the count is judged from the gear shift on
  assign detect_enable = (current == SHIFT) || (current == TRACK) || (current == LOCKED);
  assign cal_fail      = (current == CAL_FAIL);

endmodule
