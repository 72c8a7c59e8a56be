* cosim_demo: the integral path (rtl/integral.sv) running inside ngspice through d_cosim and Icarus.
*
* Run from the project root:   make -C tb cosim-demo
*   which is: python3 model/cosim.py build/cosim_demo --preset 100.25 --ki 2 --gear 1
*             ngspice -b tb/cosim_demo.sp
* model/cosim.py writes the wrapper, compiles it, and writes the deck lines that this deck includes
* (adc_bridge inputs, the d_cosim instance, dac_bridge outputs t0..t254 and dith).
*
* Stimulus: 100 MHz reference (rising edges at 2, 12, 22 ... ns); clk_log = ref/2 rises at 2, 22, 42 ...
* rst_n low until 50 ns (the preset 100.25 is loaded, the DSM runs). bb_early changes 0.3 ns after a
* reference rising edge, as the detector resolves: early from 42.3 to 442.3 ns (20 updates of
* -2 x 2^-2 = -0.5 LSB: code 100.25 -> 90.25), late to 1042.3 ns (30 updates of +0.5: -> 105.25), then
* early and late on alternate reference cycles (each logic cycle sums to 0: the code holds at 105.25
* and dith carries the fraction, 1 cycle in 4). The decisions of one logic cycle move the code at the
* end of the next, so the updates land at 82 to 462 ns and 482 to 1062 ns.
* Checks: fine code (units at vdd) at 60, 460, 1060, 1070 and 1599 ns; dith mean over 24 logic
* cycles (6 periods of the DSM at fraction 1/4); dith edges. Prints "name = number" and "cosim_demo: PASS" or exits 1.

.param vdd=1.8
Vvdd vdd 0 {vdd}
Vref clk_ref 0 PULSE(0 {vdd} 1.975n 50p 50p 4.95n 10n)
Vrst rst_n 0 PWL(0 0 50n 0 50.05n {vdd})
* bb_early = runs (Vbb1) + alternation (Vbb2) in series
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
* (ngspice control lines take lt/and: '<' would redirect)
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
