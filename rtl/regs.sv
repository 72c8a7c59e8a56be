`timescale 1ps / 1ps

module regs (
  input  logic        pclk,
  input  logic        rst_pclk_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        clk_log,
  input  logic        rst_log_n,
  output logic        config_valid,
  output logic        enable,
  output logic        rate,
  output logic        open_loop,
  output logic [3:0]  ki_acq,
  output logic [3:0]  ki_trk,
  output logic [3:0]  band_override,
  output logic [7:0]  fine_override,
  output logic [7:0]  monitor_window,
  output logic        restart,

  input  logic [3:0]  state,
  input  logic [3:0]  band,
  input  logic [7:0]  code,
  input  logic [13:0] monitor_count,
  input  logic [15:0] freq_count,
  input  logic        lock,
  input  logic        cal_fail,
  input  logic        mon_flag,
  input  logic        ref_lost
);

  localparam logic [3:0] CTRL = 4'h0, CMD = 4'h1, KI = 4'h2, BAND_OVR = 4'h3, FINE_OVR = 4'h4,
                         MON_WIN = 4'h5, STATUS = 4'h6, CODE = 4'h7, MON_COUNT = 4'h8,
                         FREQ_COUNT = 4'h9;

  // configuration word as it crosses: restart toggle, window, fine, band, ki_trk, ki_acq, ctrl
  localparam int CONFIG_BITS = 1 + 8 + 8 + 4 + 4 + 4 + 3;
  // status word as it crosses: state, band, code, monitor count, frequency count
  localparam int STATUS_BITS = 4 + 4 + 8 + 14 + 16;

  function automatic logic [3:0] clamp_ki(input logic [3:0] value);
    return (value < 4'd1) ? 4'd1 : (value > 4'd12) ? 4'd12 : value;
  endfunction

  // pclk side
  logic [2:0]  ctrl_p;
  logic [3:0]  ki_acq_p, ki_trk_p, band_p;
  logic [7:0]  fine_p, window_p;
  logic        restart_toggle_p;
  logic [3:0]  state_p, band_status_p;
  logic [7:0]  code_p;
  logic [13:0] monitor_count_p;
  logic [15:0] freq_count_p;
  logic [3:0]  flag_meta, flag_sync;

  wire        access  = psel & penable;
  wire [3:0]  index   = paddr[5:2];
  wire        aligned = (paddr[1:0] == 2'b00);
  wire        mapped  = aligned && (index <= FREQ_COUNT);
  wire        read_only = (index >= STATUS);
  wire        refused = pwrite && (read_only || (index == MON_WIN && pwdata[7:0] == 8'd0));
  wire        error   = !mapped || refused;
  wire        write   = access && pwrite && !error;

  assign pready  = 1'b1;
  assign pslverr = access && error;

  always_comb begin
    prdata = '0;
    if (access && !pwrite && mapped)
      case (index)
        CTRL:       prdata = {13'd0, ctrl_p};
        KI:         prdata = {8'd0, ki_trk_p, ki_acq_p};
        BAND_OVR:   prdata = {12'd0, band_p};
        FINE_OVR:   prdata = {8'd0, fine_p};
        MON_WIN:    prdata = {8'd0, window_p};
        STATUS:     prdata = {4'd0, band_status_p, state_p, flag_sync};
        CODE:       prdata = {8'd0, code_p};
        MON_COUNT:  prdata = {2'd0, monitor_count_p};
        FREQ_COUNT: prdata = freq_count_p;
        default:    prdata = '0;
      endcase
  end

  always_ff @(posedge pclk or negedge rst_pclk_n)
    if (!rst_pclk_n) begin
      ctrl_p           <= 3'b001;
      ki_acq_p         <= 4'd2;
      ki_trk_p         <= 4'd9;
      band_p           <= 4'd8;
      fine_p           <= 8'd128;
      window_p         <= 8'd8;
      restart_toggle_p <= 1'b0;
    end else if (write) begin
      case (index)
        CTRL:     ctrl_p <= pwdata[2:0];
        CMD:      if (pwdata[0]) restart_toggle_p <= ~restart_toggle_p;
        KI:       {ki_trk_p, ki_acq_p} <= {clamp_ki(pwdata[7:4]), clamp_ki(pwdata[3:0])};
        BAND_OVR: band_p <= pwdata[3:0];
        FINE_OVR: fine_p <= pwdata[7:0];
        MON_WIN:  window_p <= pwdata[7:0];
        default:  ;
      endcase
    end

  // configuration into clk_log
  // the whole word is sent on every change and on the clk_log side's request after its own
  // reset, because a reset of rst_n alone must not fall back to the reset values.
  logic [CONFIG_BITS-1:0] config_shadow;
  logic          send_toggle, dirty, config_ack, last_restart_toggle;
  logic [1:0]    send_stages;
  logic [1:0]    ack_stages, request_stages;
  logic          config_request;

  wire busy = send_toggle ^ ack_stages[1];

  always_ff @(posedge pclk or negedge rst_pclk_n)
    if (!rst_pclk_n) begin
      config_shadow  <= {1'b0, 8'd8, 8'd128, 4'd8, 4'd9, 4'd2, 3'b001};
      send_toggle    <= 1'b0;
      dirty          <= 1'b1;
      ack_stages     <= '0;
      request_stages <= '0;
    end else begin
      ack_stages     <= {ack_stages[0], config_ack};
      request_stages <= {request_stages[0], config_request};
      if (write) dirty <= 1'b1;
      if (!busy && (dirty || request_stages[1]) && !write) begin
        config_shadow <= {restart_toggle_p, window_p, fine_p, band_p, ki_trk_p, ki_acq_p, ctrl_p};
        send_toggle   <= ~send_toggle;
        dirty         <= 1'b0;
      end
    end

  wire config_arrived = send_stages[1] ^ config_ack;

  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) begin
      send_stages         <= '0;
      config_ack          <= 1'b0;
      config_request      <= 1'b1;
      config_valid        <= 1'b0;
      last_restart_toggle <= 1'b0;
      restart             <= 1'b0;
      {monitor_window, fine_override, band_override, ki_trk, ki_acq, open_loop, rate, enable}
        <= {8'd8, 8'd128, 4'd8, 4'd9, 4'd2, 3'b001};
    end else begin
      send_stages <= {send_stages[0], send_toggle};
      config_ack  <= send_stages[1];
      restart     <= 1'b0;
      if (config_arrived) begin
        {last_restart_toggle, monitor_window, fine_override, band_override, ki_trk, ki_acq,
         open_loop, rate, enable} <= config_shadow;
        restart        <= config_valid && (config_shadow[CONFIG_BITS-1] != last_restart_toggle
                                           || config_shadow[1] != rate);
        config_valid   <= 1'b1;
        config_request <= 1'b0;
      end
    end

  // status into pclk
  // each word is held in clk_log until pclk has taken it, so a read never mixes two updates.
  logic [STATUS_BITS-1:0] status_hold;
  logic          status_toggle, status_ack;
  logic [1:0]    status_ack_stages, status_stages;

  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) begin
      status_hold       <= '0;
      status_toggle     <= 1'b0;
      status_ack_stages <= '0;
    end else begin
      status_ack_stages <= {status_ack_stages[0], status_ack};
      if (status_ack_stages[1] == status_toggle) begin
        status_hold   <= {state, band, code, monitor_count, freq_count};
        status_toggle <= ~status_toggle;
      end
    end

  always_ff @(posedge pclk or negedge rst_pclk_n)
    if (!rst_pclk_n) begin
      status_stages <= '0;
      status_ack    <= 1'b0;
      {state_p, band_status_p, code_p, monitor_count_p, freq_count_p} <= '0;
      flag_meta     <= '0;
      flag_sync     <= '0;
    end else begin
      status_stages <= {status_stages[0], status_toggle};
      if (status_stages[1] != status_ack) begin
        {state_p, band_status_p, code_p, monitor_count_p, freq_count_p} <= status_hold;
        status_ack <= status_stages[1];
      end
      flag_meta <= {ref_lost, mon_flag, cal_fail, lock};
      flag_sync <= flag_meta;
    end

endmodule
