* cosim_demo: the integral path inside ngspice through d_cosim and Icarus (make -C tb cosim-demo)

.param vdd=1.8
Vvdd vdd 0 {vdd}
Vref clk_ref 0 PULSE(0 {vdd} 1.975n 50p 50p 4.95n 10n)
Vrst rst_n 0 PWL(0 0 50n 0 50.05n {vdd})
* bb_early, runs (Vbb1) and alternation (Vbb2) in series
* early from 42.3 to 442.3 ns moves the code from 100.25 to 90.25 in steps of 0.5, late to 1042.3 ns
* moves it to 105.25, and then the decisions alternate, so the code holds and dith carries the fraction
Vbb1 bb_a 0 PWL(0 0 42.3n 0 42.35n {vdd} 442.3n {vdd} 442.35n 0)
Vbb2 bb_early bb_a PULSE(0 {vdd} 1042.3n 50p 50p 9.95n 20n)

.include ../build/cosim_demo/integral_cosim.inc

.control
set num_threads=1
* 6 ps steps, as the transistor loop uses; results kept every 50 ps only (interp): every accepted step
* of 520 vectors over 1.6 us would overflow ngspice's vector memory
set interp
tran 50p 1600n 0 6p
let code = v(t0)
let k = 1
while k < 255
  let code = code + v(t$&k)
  let k = k + 1
end
let code = code / 1.8
* the decisions of one logic cycle move the code at the end of the next, so the updates land at 82 to
* 462 ns and 482 to 1062 ns
meas tran code_60 find code at=60n
meas tran code_460 find code at=460n
meas tran code_1060 find code at=1060n
meas tran code_1070 find code at=1070n
meas tran code_1600 find code at=1599n
meas tran dith_avg avg v(dith) from=1083n to=1563n
* dith rising edges in the hold phase: one each 4 logic cycles (80 ns)
meas tran dith_period trig v(dith) val=0.9 td=1100n rise=1 targ v(dith) val=0.9 td=1100n rise=2
let dith_mean = dith_avg / 1.8
let dith_period_ns = dith_period * 1e9
echo "code_60 = $&code_60"
echo "code_460 = $&code_460"
echo "code_1060 = $&code_1060"
echo "code_1070 = $&code_1070"
echo "code_1600 = $&code_1600"
echo "dith_mean = $&dith_mean"
echo "dith_period_ns = $&dith_period_ns"
* comparisons use lt, because '<' redirects in a control line
let ok = abs(code_60 - 100) lt 0.01 and abs(code_460 - 90) lt 0.01 and abs(code_1060 - 104) lt 0.01
let ok = ok and abs(code_1070 - 105) lt 0.01 and abs(code_1600 - 105) lt 0.01
let ok = ok and abs(dith_mean - 0.25) lt 0.01 and abs(dith_period_ns - 80) lt 0.1
if ok
  echo "cosim_demo: PASS"
else
  echo "cosim_demo: FAIL"
  quit 1
end
quit 0
.endc
.end
