* bbpd_tt: information bench of the bang-bang phase detector at tt (korclk)
* Run from the project root: ngspice -b benches/bbpd_tt.sp
* skew = div rising edge minus ref rising edge (50 % crossings, 40 ps 0-100 % edges, ideal sources);
* negative = divider early, early = 1 expected.
* 1. Balance point by bisection on skew over -20..+20 ps, 7 steps (final bracket 0.31 ps). Each step
*    is one 8-cycle transient whose skews alternate far early (-50 ps), s, far late (+50 ps), s, ...:
*    the four decisions at s are taken twice after early = 1 and twice after early = 0, so a memory
*    (hysteresis) in the detector shows as a split count. early is read at each next ref edge.
*    Then the same pattern at balance +-0.5 ps: each must decide 4 of 4 the same way (no memory
*    wider than 0.5 ps; an exact tie, as at 0 ps in a symmetric circuit, may split).
* 2. Resolve time and hold: 8 cycles at balance -50, +1, -1, +1, -1, +1, -1, +1 ps (every decision
*    flips early): resolve = ref's 50 % crossing to early's 50 % crossing, the worst of seven; hold =
*    early at the next ref 50 % crossing still equals that cycle's decision.
* 3. Large skews (acquisition): +-2 ns alternating (ref falls while div is high, and the reverse):
*    each decision must be right. Also the average power of the detector.
* Prints name = number; a failed measure or a wrong decision stops the run with exit code 1.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include cells/bbpd.spice
.options num_threads=1 method=trap reltol=1e-4
.param per=10n t0=1n tr=40p
.param d0=0 d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0
Vref ref 0 pulse(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})
Vd div 0 pwl(0 0
+ {t0+0*per+d0} 0 {t0+0*per+d0+tr} {vdd} {t0+0*per+d0+per/2} {vdd} {t0+0*per+d0+per/2+tr} 0
+ {t0+1*per+d1} 0 {t0+1*per+d1+tr} {vdd} {t0+1*per+d1+per/2} {vdd} {t0+1*per+d1+per/2+tr} 0
+ {t0+2*per+d2} 0 {t0+2*per+d2+tr} {vdd} {t0+2*per+d2+per/2} {vdd} {t0+2*per+d2+per/2+tr} 0
+ {t0+3*per+d3} 0 {t0+3*per+d3+tr} {vdd} {t0+3*per+d3+per/2} {vdd} {t0+3*per+d3+per/2+tr} 0
+ {t0+4*per+d4} 0 {t0+4*per+d4+tr} {vdd} {t0+4*per+d4+per/2} {vdd} {t0+4*per+d4+per/2+tr} 0
+ {t0+5*per+d5} 0 {t0+5*per+d5+tr} {vdd} {t0+5*per+d5+per/2} {vdd} {t0+5*per+d5+per/2+tr} 0
+ {t0+6*per+d6} 0 {t0+6*per+d6+tr} {vdd} {t0+6*per+d6+per/2} {vdd} {t0+6*per+d6+per/2+tr} 0
+ {t0+7*per+d7} 0 {t0+7*per+d7+tr} {vdd} {t0+7*per+d7+per/2} {vdd} {t0+7*per+d7+per/2+tr} 0)
Vdb divb 0 pwl(0 {vdd} 1n {vdd})      $ divb is a port of the detector (unused inside)
Vp vp 0 {vdd}
X1 ref div divb early vp 0 bbpd
Cl early 0 5f   $ logic input
.control
set num_threads=1
* vectors that live across the runs are made here, in the constants plot, before the first run
let lo = 0
let hi = 0
let mid = 0
let split = 0
let k = 0
let c = 0
let far = 50e-12
let mfar = -50e-12
let bal = 0
let balps = 0
let bracket = 0
let sp1 = 0
let sm1 = 0
let worst = 0
let badhold = 0
let badbig = 0
let pwr = 0
let memory = 0
let cnt = 0
let big = 2e-9
let mbig = -2e-9
let tedge = 0
let tnext = 0
let want = 0
let r = 0
* ---- 1. bisection ----
let lo = -20e-12
let hi = 20e-12
while k < 7
  let mid = (lo+hi)/2
  alterparam d0 = $&mfar
  alterparam d1 = $&mid
  alterparam d2 = $&far
  alterparam d3 = $&mid
  alterparam d4 = $&mfar
  alterparam d5 = $&mid
  alterparam d6 = $&far
  alterparam d7 = $&mid
  reset
  tran 1p 81.1n 0 20p
  let e1 = -1
  let e3 = -1
  let e5 = -1
  let e7 = -1
  meas tran e1 find v(early) at=21.02n
  meas tran e3 find v(early) at=41.02n
  meas tran e5 find v(early) at=61.02n
  meas tran e7 find v(early) at=81.02n
  if (e1 < -0.5) | (e3 < -0.5) | (e5 < -0.5) | (e7 < -0.5)
    echo "ERROR: a bisection measure failed"
    quit 1
  end
  let cnt = (e1 gt 0.9) + (e3 gt 0.9) + (e5 gt 0.9) + (e7 gt 0.9)
  let sps = mid*1e12
  echo "bisection step $&k: skew $&sps ps, early in $&cnt of 4"
  if (cnt > 0) & (cnt < 4)
    let split = split + 1
  end
  if cnt > 2
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let bal = (lo+hi)/2
let balps = bal*1e12
let bracket = (hi-lo)*1e12
let memory = 0
foreach dd -0.5e-12 0.5e-12
  let mid = bal + $dd
  alterparam d0 = $&mfar
  alterparam d1 = $&mid
  alterparam d2 = $&far
  alterparam d3 = $&mid
  alterparam d4 = $&mfar
  alterparam d5 = $&mid
  alterparam d6 = $&far
  alterparam d7 = $&mid
  reset
  tran 1p 81.1n 0 20p
  let e1 = -1
  let e3 = -1
  let e5 = -1
  let e7 = -1
  meas tran e1 find v(early) at=21.02n
  meas tran e3 find v(early) at=41.02n
  meas tran e5 find v(early) at=61.02n
  meas tran e7 find v(early) at=81.02n
  if (e1 < -0.5) | (e3 < -0.5) | (e5 < -0.5) | (e7 < -0.5)
    echo "ERROR: a memory-check measure failed"
    quit 1
  end
  let cnt = (e1 gt 0.9) + (e3 gt 0.9) + (e5 gt 0.9) + (e7 gt 0.9)
  if (cnt > 0) & (cnt < 4)
    let memory = memory + 1
  end
end
* ---- 2. resolve time and hold ----
let sp1 = bal + 1e-12
let sm1 = bal - 1e-12
alterparam d0 = $&mfar
alterparam d1 = $&sp1
alterparam d2 = $&sm1
alterparam d3 = $&sp1
alterparam d4 = $&sm1
alterparam d5 = $&sp1
alterparam d6 = $&sm1
alterparam d7 = $&sp1
reset
tran 1p 81.1n 0 20p
let worst = 0
let badhold = 0
let c = 1
while c < 8
  let tedge = 1.02e-9 + c*10e-9
  let tnext = tedge + 10e-9
  let tx = -1
  let eh = -1
  if c % 2 = 1
    meas tran tx when v(early)=0.9 fall=1 from=$&tedge
    let want = 0
  else
    meas tran tx when v(early)=0.9 rise=1 from=$&tedge
    let want = 1
  end
  meas tran eh find v(early) at=$&tnext
  if (tx < tedge) | (eh < -0.5)
    echo "ERROR: resolve or hold measure failed in cycle $&c"
    quit 1
  end
  let r = (tx - tedge)*1e12
  if r > worst
    let worst = r
  end
  if (eh gt 0.9) ne want
    let badhold = badhold + 1
  end
  let c = c + 1
end
meas tran ip avg i(vp) from=11n to=81n
meas tran vsup avg v(vp) from=11n to=81n
let pwr = -ip*vsup*1e3
* ---- 3. large skews ----
alterparam d0 = $&mbig
alterparam d1 = $&big
alterparam d2 = $&mbig
alterparam d3 = $&big
alterparam d4 = $&mbig
alterparam d5 = $&big
alterparam d6 = $&mbig
alterparam d7 = $&big
reset
tran 1p 81.1n 0 20p
let badbig = 0
let c = 0
while c < 8
  let tnext = 11.02e-9 + c*10e-9 - 2.1e-9
  let eb = -1
  meas tran eb find v(early) at=$&tnext
  if eb < -0.5
    echo "ERROR: large-skew measure failed in cycle $&c"
    quit 1
  end
  if (eb gt 0.9) ne (c % 2 = 0)
    let badbig = badbig + 1
  end
  let c = c + 1
end
echo "bbpd_balance_ps = $&balps"
echo "bbpd_balance_bracket_ps = $&bracket"
echo "bbpd_split_steps = $&split"
echo "bbpd_memory_at_0p5ps = $&memory"
echo "bbpd_resolve_ps = $&worst"
echo "bbpd_hold_failures = $&badhold"
echo "bbpd_large_skew_failures = $&badbig"
echo "bbpd_power_mw = $&pwr"
if (badhold > 0) | (badbig > 0) | (memory > 0)
  echo "ERROR: early does not hold, a large-skew decision is wrong, or a decision depends on the last one"
  quit 1
end
.endc
.end
