`timescale 1ps / 1fs

module vco_rn (
  input  logic [3:0]   band,
  input  logic [254:0] therm,
  input  logic         dith,
  input  logic [127:0] segment,
  input  logic [5:0]   cycles,
  input  logic [63:0]  offset,
  output logic         strobe
);
  import rn_pkg::*;

  real a, beta, gamma, kvp, shift, tau, limit;
  real f_static, phase, t_last, u, target, offset_hz;
  real t_due, remaining;
  int  code;
  logic [3:0] band_used;
  bit  fired;
  logic [259:0] controls;

  // x = 1/f^2 is linear in band and code; the table is anchored at the lock band
  task load_table();
    real f_b0, f_b15, f_c64, f_c192, x_lock;
    int  lock_band;
    f_b0      = param("f_b0_hz", 0.0);
    f_b15     = param("f_b15_hz", 0.0);
    lock_band = $rtoi(param("lock_band", 0.0));
    f_c64     = param("f_lock_c64_hz", 0.0);
    f_c192    = param("f_lock_c192_hz", 0.0);
    kvp       = param("kvp_hz_per_v", 0.0);
    shift     = param("shift_hz", 0.0, 1'b0);
    tau       = (param("r_ohm", 0.0) + param("rmid_ohm", 0.0)) * param("c2_f", 0.0);
    limit     = param("vmid_v", 0.0);

    beta   = (1.0 / (f_b15 * f_b15) - 1.0 / (f_b0 * f_b0)) / 15.0;
    gamma  = (1.0 / (f_c192 * f_c192) - 1.0 / (f_c64 * f_c64)) / 128.0;
    x_lock = 0.5 * (1.0 / (f_c64 * f_c64) + 1.0 / (f_c192 * f_c192));
    a      = x_lock - lock_band * beta - 128.0 * gamma;
  endtask

  // unknown controls keep the last known setting
  function real table_frequency();
    if (!$isunknown(band)) band_used = band;
    if (!$isunknown(therm) && !$isunknown(dith)) code = $countones(therm) + dith;
    return 1.0 / $sqrt(a + band_used * beta + code * gamma) + shift + offset_hz;
  endfunction

  // a run-time frequency offset in Hz, as $realtobits; left open it is zero
  function real offset_value();
    return $isunknown(offset) ? 0.0 : $bitstoreal(offset);
  endfunction

  // vco cycles gained over dt from t_last
  function real cycles_in(input real dt);
    if (target > limit || target < -limit)
      return f_static * dt + kvp * filter_area(u, target, tau, limit, dt);
    return (f_static + kvp * target) * dt + kvp * (u - target) * tau * (1.0 - $exp(-dt / tau));
  endfunction

  task advance();
    real dt;
    dt = $realtime * 1.0e-12 - t_last;
    phase += cycles_in(dt);
    u = filter_voltage(u, target, tau, limit, dt);
    t_last += dt;
  endtask

  // time (s) for the phase to gain `need` cycles, newton with a bracket
  function real time_to(input real need);
    real t, low, high, miss, f;
    low  = 0.0;
    high = 1.0e30;
    f    = f_static + kvp * u;
    t    = need / f;
    for (int i = 0; i < 40; i++) begin
      miss = cycles_in(t) - need;
      if (miss < 1.0e-9 && miss > -1.0e-9) break;
      if (miss > 0.0) high = t; else low = t;
      f = f_static + kvp * filter_voltage(u, target, tau, limit, t);
      t = t - miss / f;
      if (t <= low || t >= high)
        t = (high < 1.0e29) ? 0.5 * (low + high) : 2.0 * low;
    end
    return t;
  endfunction

  initial begin
    load_table();
    band_used = 4'd8;
    code      = 128;
    strobe    = 1'b0;
    phase     = 0.0;
    t_last    = 0.0;
    u         = 0.0;
    target    = 0.0;
    offset_hz = offset_value();
    f_static  = table_frequency();
    controls  = {band, therm, dith};

    forever begin
      remaining = cycles - phase;
      t_due = (remaining > 0.0) ? time_to(remaining) : 0.0;
      fired = 1'b0;

      fork
        begin
          #(t_due * 1.0e12);
          fired = 1'b1;
        end
        @(band, therm, dith, segment, cycles, offset);
      join_any
      disable fork;

      advance();

      // let the divider set its next count before predicting again
      if (fired) begin
        phase -= cycles;
        strobe = ~strobe;
        #0;
      end

      if (segment[127:64] !== $realtobits(target)) begin
        target = $bitstoreal(segment[127:64]);
        u = $bitstoreal(segment[63:0]);
      end
      if ({band, therm, dith} !== controls || offset_value() != offset_hz) begin
        controls  = {band, therm, dith};
        offset_hz = offset_value();
        f_static  = table_frequency();
      end
    end
  end

endmodule
