`timescale 1ps / 1fs

package rn_pkg;

  // parameter file named by +params=FILE, one "name value" pair a line
  function real param(input string name, input real fallback, input bit required = 1'b1);
    string file, line, key;
    real value, result;
    int fd;
    bit found;

    if (!$value$plusargs("params=%s", file))
      $fatal(1, "korclk_analog_rn: no +params=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "korclk_analog_rn: cannot open %s", file);
    found = 0;
    result = fallback;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if ($sscanf(line, "%s %f", key, value) == 2 && key == name) begin
        result = value;
        found = 1;
      end
    end
    $fclose(fd);
    if (!found && required)
      $fatal(1, "korclk_analog_rn: %s missing from %s", name, file);
    return result;
  endfunction

  // filter voltage u = vctl - vmid under a constant pump current. Between events u relaxes
  // from u0 toward target = i*R with tau = R*C2, and the rails clamp it at +-limit.
  function real rail_time(input real u0, input real target, input real tau, input real limit);
    real rail;
    rail = (target > 0.0) ? limit : -limit;
    if (target <= limit && target >= -limit) return 1.0e30;
    if ((target > 0.0 && u0 >= limit) || (target < 0.0 && u0 <= -limit)) return 0.0;
    return tau * $ln((target - u0) / (target - rail));
  endfunction

  function real filter_voltage(input real u0, input real target, input real tau, input real limit,
                              input real dt);
    real t_rail;
    t_rail = rail_time(u0, target, tau, limit);
    if (dt >= t_rail) return (target > 0.0) ? limit : -limit;
    return target + (u0 - target) * $exp(-dt / tau);
  endfunction

  // integral of u over [0, dt]
  function real filter_area(input real u0, input real target, input real tau, input real limit,
                           input real dt);
    real t_rail, span;
    t_rail = rail_time(u0, target, tau, limit);
    span = (dt < t_rail) ? dt : t_rail;
    return target * span + (u0 - target) * tau * (1.0 - $exp(-span / tau))
           + ((target > 0.0) ? limit : -limit) * (dt - span);
  endfunction

endpackage
