`timescale 1ps / 1fs

module pump_rn (
  input  logic         ref_clk,
  input  logic         clk_div,
  input  logic         pfd_en,
  input  logic         r33,
  output logic [127:0] segment
);
  import rn_pkg::*;

  real icp, step33, r, tau, limit, reset_ps;
  real u0, target, t_segment;
  logic up, dn;

  initial begin
    icp      = param("icp_a", 0.0);
    // vmid's source resistance carries the pump's current too (model/loop_params.py filter_r)
    r        = param("r_ohm", 0.0) + param("rmid_ohm", 0.0);
    tau      = r * param("c2_f", 0.0);
    limit    = param("vmid_v", 0.0);
    reset_ps = param("pfd_reset_s", 0.0) * 1.0e12;
    step33   = param("icp_step33", 0.94, 1'b0);

    // icp_a is the current at the ratio it was measured at
    if (param("icp_r33", 0.0, 1'b0) > 0.5) icp = icp / step33;

    up        = 1'b0;
    dn        = 1'b0;
    u0        = 0.0;
    target    = 0.0;
    t_segment = 0.0;
    segment   = {$realtobits(target), $realtobits(u0)};
  end

  // tri-state pfd with its reset pulse
  always @(posedge ref_clk) if (pfd_en === 1'b1) up = 1'b1;
  always @(posedge clk_div) if (pfd_en === 1'b1) dn = 1'b1;

  always @(posedge (up & dn)) begin
    #(reset_ps);
    {up, dn} = 2'b00;
  end

  always @(pfd_en) if (pfd_en !== 1'b1) {up, dn} = 2'b00;

  // pump into r to vmid parallel c2. Each segment goes out as the bit patterns of its
  // target and start voltage, and only when the current changes, because every new segment
  // makes the vco predict its next edge again.
  always @(up, dn, r33) begin
    real now, next;
    next = icp * ((r33 === 1'b1) ? step33 : 1.0) * (real'(up) - real'(dn)) * r;
    if (next != target) begin
      now = $realtime * 1.0e-12;
      u0 = filter_voltage(u0, target, tau, limit, now - t_segment);
      t_segment = now;
      target = next;
      segment = {$realtobits(target), $realtobits(u0)};
    end
  end

endmodule
