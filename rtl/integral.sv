// integral: the digital integral path of the korclk PLL.
//
// Two bang-bang decisions per logic cycle (clk_log = clk_ref / 2) are summed (early = -1,
// late = +1, so -2, 0 or +2), scaled by Ki = 2^-k integer LSB per decision, and added to a
// saturating accumulator of 8 integer and F fractional bits:
//
//   acc[n+1] = clamp( acc[n] + (l0 + l1 - e0 - e1) * 2^(F-k), 0, 2^(8+F) - 1 )
//
// The integer part drives the 255-unit thermometer of the fine bank (a unit at 1 raises the
// frequency), the fraction a first-order delta-sigma modulator whose carry switches one
// extra unit, so the mean fine code is acc / 2^F units.
//
// Timing: the BBPD resolves just after each rising edge of clk_ref and holds, so each
// decision is taken on the falling edge of clk_ref (half a reference period of settling).
// The two decisions of a logic cycle are those of the falling edges at +5 ns and +15 ns
// after a clk_log rising edge; the accumulator takes them on the next clk_log rising edge.
//
// Not built yet (architecture.md, "Logic"): the band hop. When the code comes within 8 LSB of a
// rail, one band toward it and re-acquire; CAL_FAIL at band 0 or 15 or after two hops. Rule from
// the second plan review (case 3): the hop count clears once lock has been regained and held for
// 1024 logic cycles (20 us), so the two-hop limit applies to one acquisition, not to a lifetime of
// temperature drift (pending review2_hop_count_clear).
`timescale 1ps / 1ps

module integral #(
  parameter int F = 10  // fractional bits: Ki down to 2^-(F+1) still moves the code (see kk)
) (
  input  logic clk_ref,        // 100 MHz; bb_early is captured on its falling edge
  input  logic clk_log,        // 50 MHz = clk_ref/2, rising edges on clk_ref rising edges
  input  logic rst_n,          // asynchronous assert, synchronous release (synchronised outside)
  input  logic bb_early,       // 1: divider edge before reference edge (VCO fast)
  input  logic hold,           // 1: accumulator frozen (open loop / band search); DSM runs
  input  logic gear,           // 0: acquisition, 1: tracking
  input  logic [3:0] ki_acq,   // Ki = 2^-ki_acq integer LSB per decision in acquisition
  input  logic [3:0] ki_trk,   // Ki = 2^-ki_trk in tracking
  input  logic load,           // 1: accumulator := preset (override / loop-run preset)
  input  logic [8+F-1:0] preset,
  output logic [254:0] therm,  // therm[k] = (integer part > k)
  output logic dith,           // first-order DSM carry of the fraction
  output logic [8+F-1:0] acc
);

  localparam int W = 8 + F;                         // accumulator width
  localparam logic [W-1:0] TOP = {W{1'b1}};         // upper rail: 255 + (2^F-1)/2^F units
  localparam logic [W-1:0] MID = W'(128) << F;      // reset code: mid fine range, where the
                                                    // band search wants it

  // ---- decisions: a two-deep shift register on the falling edge of clk_ref ----
  // Reset to one early and one late: their sum is 0, so a logic cycle that follows reset
  // before two fresh decisions exist does not move the code.
  logic e_first, e_second;                          // first and second decision of a cycle
  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) {e_first, e_second} <= 2'b01;
    else        {e_first, e_second} <= {e_second, bb_early};

  // ---- step size ----
  // k above F+1 would ask for steps below one fractional LSB, which would silently round to
  // zero and stop the loop: it is clamped to F+1, where two agreeing decisions move the code
  // by one fractional LSB (the finest step that exists).
  logic [3:0] k;
  logic [4:0] kk;
  logic [W:0] mag;                                  // |sum| * 2^(F-k) for sum = +/-2
  always_comb begin
    k   = gear ? ki_trk : ki_acq;
    kk  = (5'(k) > 5'(F + 1)) ? 5'(F + 1) : 5'(k);
    mag = (W+1)'(1) << (5'(F + 1) - kk);
  end

  // ---- accumulator next state: load, hold, then the saturating step ----
  // Two disagreeing decisions sum to 0; two agreeing ones move by mag, down when early
  // (VCO fast: fewer fine units lower the frequency). The compare before the add/subtract
  // clamps at 0 and at TOP: the code never wraps.
  logic [W-1:0] acc_n;
  always_comb begin
    if (load)
      acc_n = preset;
    else if (hold || (e_first != e_second))
      acc_n = acc;
    else if (e_second)
      acc_n = ({1'b0, acc} < mag) ? '0 : W'({1'b0, acc} - mag);
    else
      acc_n = ({1'b0, acc} > {1'b0, TOP} - mag) ? TOP : W'({1'b0, acc} + mag);
  end

  // ---- thermometer and DSM, both from acc_n and both registered ----
  // Registered so that the fine bank sees one clean edge a logic cycle (a decoder glitch on
  // many units would kick the VCO phase); both come from the same acc_n so that integer
  // and fraction change in the same cycle, with no extra cycle of loop delay.
  // therm[k] = (n > k): the n lowest bits set (n = 255 sets all 255)
  function automatic logic [254:0] thermo(input logic [7:0] n);
    thermo = ~({255{1'b1}} << n);
  endfunction

  logic [F-1:0] dsm_q;                              // first-order DSM state
  logic [7:0]   code_n;                             // integer part of acc_n
  logic [F-1:0] frac_n;                             // fraction of acc_n
  logic [F:0]   dsm_sum;                            // carry and next state
  assign {code_n, frac_n} = acc_n;
  assign dsm_sum = {1'b0, dsm_q} + {1'b0, frac_n};

  always_ff @(posedge clk_log or negedge rst_n)
    if (!rst_n) begin
      acc   <= MID;
      therm <= thermo(8'd128);
      dsm_q <= '0;
      dith  <= 1'b0;
    end else begin
      acc   <= acc_n;
      therm <= thermo(code_n);
      {dith, dsm_q} <= dsm_sum;                     // mean of dith = frac / 2^F
    end

endmodule
