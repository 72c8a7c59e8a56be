`timescale 1ps / 1ps

module clkgen (
  input  logic clk_ref,
  input  logic rst_n,
  input  logic clk_div,
  input  logic pclk,
  input  logic presetn,
  input  logic ref_lost,
  output logic clk_log,
  output logic heartbeat,
  output logic rst_log_n,
  output logic rst_div_n,
  output logic rst_pclk_n,
  output logic run_n
);

  // logic clock
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) clk_log <= 1'b0;
    else        clk_log <= ~clk_log;

  // reset synchronisers
  logic [1:0] log_stages, div_stages, pclk_stages, run_stages;

  always_ff @(posedge clk_log or negedge rst_n)
    if (!rst_n) log_stages <= '0;
    else        log_stages <= {log_stages[0], 1'b1};
  assign rst_log_n = log_stages[1];

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) div_stages <= '0;
    else        div_stages <= {div_stages[0], 1'b1};
  assign rst_div_n = div_stages[1];

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) pclk_stages <= '0;
    else          pclk_stages <= {pclk_stages[0], 1'b1};
  assign rst_pclk_n = pclk_stages[1];

  // ref_lost resets lock_q and the sequencer asynchronously, because clk_log is stopped while
  // the reference is missing. The release still waits for two clk_log edges.
  wire run_clear_n = rst_n & ~ref_lost;

  always_ff @(posedge clk_log or negedge run_clear_n)
    if (!run_clear_n) run_stages <= '0;
    else              run_stages <= {run_stages[0], 1'b1};
  assign run_n = run_stages[1];

  // heartbeat for the watchdog
  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) heartbeat <= 1'b0;
    else            heartbeat <= ~heartbeat;

endmodule
