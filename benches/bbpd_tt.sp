* bbpd_tt: information bench of the bang-bang phase detector at tt (korclk)
* Run from the project root: ngspice -b benches/bbpd_tt.sp
* 25 copies of the detector, each with div/divb delayed from ref by one skew of -20 to +100 ps in
* 5 ps steps (first cut: the balance point lies far from zero; refine once centred) (skew = div rising edge minus ref rising edge; negative = divider early).
* early is read at ref's falling edge of the third cycle. In this noiseless simulation each copy
* decides the same way every cycle, so the balance point (early 50/50) is the midpoint of the
* 5 ps step where early flips. Also the power of one copy. Resolve time is not measured yet (each copy
* decides the same way every cycle, so early never toggles; needs alternating skews). Edges 40 ps (0-100%), ref and div from ideal sources.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/bbpd.spice
.options num_threads=1 method=trap reltol=1e-4
.param per=10n t0=1n tr=40p
Vref ref 0 pulse(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})
Vaux vaux 0 {vdd}
Vp   vddp 0 {vdd}
Vd0 d0 0 pulse(0 {vdd} {t0+-20p} {tr} {tr} {per/2-tr} {per})
Vb0 b0 0 pulse({vdd} 0 {t0+-20p} {tr} {tr} {per/2-tr} {per})
X0 ref d0 b0 e0 vddp 0 bbpd
Cl0 e0 0 5f   $ logic input
Vd1 d1 0 pulse(0 {vdd} {t0+-15p} {tr} {tr} {per/2-tr} {per})
Vb1 b1 0 pulse({vdd} 0 {t0+-15p} {tr} {tr} {per/2-tr} {per})
X1 ref d1 b1 e1 vaux 0 bbpd
Cl1 e1 0 5f   $ logic input
Vd2 d2 0 pulse(0 {vdd} {t0+-10p} {tr} {tr} {per/2-tr} {per})
Vb2 b2 0 pulse({vdd} 0 {t0+-10p} {tr} {tr} {per/2-tr} {per})
X2 ref d2 b2 e2 vaux 0 bbpd
Cl2 e2 0 5f   $ logic input
Vd3 d3 0 pulse(0 {vdd} {t0+-5p} {tr} {tr} {per/2-tr} {per})
Vb3 b3 0 pulse({vdd} 0 {t0+-5p} {tr} {tr} {per/2-tr} {per})
X3 ref d3 b3 e3 vaux 0 bbpd
Cl3 e3 0 5f   $ logic input
Vd4 d4 0 pulse(0 {vdd} {t0+0p} {tr} {tr} {per/2-tr} {per})
Vb4 b4 0 pulse({vdd} 0 {t0+0p} {tr} {tr} {per/2-tr} {per})
X4 ref d4 b4 e4 vaux 0 bbpd
Cl4 e4 0 5f   $ logic input
Vd5 d5 0 pulse(0 {vdd} {t0+5p} {tr} {tr} {per/2-tr} {per})
Vb5 b5 0 pulse({vdd} 0 {t0+5p} {tr} {tr} {per/2-tr} {per})
X5 ref d5 b5 e5 vaux 0 bbpd
Cl5 e5 0 5f   $ logic input
Vd6 d6 0 pulse(0 {vdd} {t0+10p} {tr} {tr} {per/2-tr} {per})
Vb6 b6 0 pulse({vdd} 0 {t0+10p} {tr} {tr} {per/2-tr} {per})
X6 ref d6 b6 e6 vaux 0 bbpd
Cl6 e6 0 5f   $ logic input
Vd7 d7 0 pulse(0 {vdd} {t0+15p} {tr} {tr} {per/2-tr} {per})
Vb7 b7 0 pulse({vdd} 0 {t0+15p} {tr} {tr} {per/2-tr} {per})
X7 ref d7 b7 e7 vaux 0 bbpd
Cl7 e7 0 5f   $ logic input
Vd8 d8 0 pulse(0 {vdd} {t0+20p} {tr} {tr} {per/2-tr} {per})
Vb8 b8 0 pulse({vdd} 0 {t0+20p} {tr} {tr} {per/2-tr} {per})
X8 ref d8 b8 e8 vaux 0 bbpd
Cl8 e8 0 5f   $ logic input
Vd9 d9 0 pulse(0 {vdd} {t0+25p} {tr} {tr} {per/2-tr} {per})
Vb9 b9 0 pulse({vdd} 0 {t0+25p} {tr} {tr} {per/2-tr} {per})
X9 ref d9 b9 e9 vaux 0 bbpd
Cl9 e9 0 5f   $ logic input
Vd10 d10 0 pulse(0 {vdd} {t0+30p} {tr} {tr} {per/2-tr} {per})
Vb10 b10 0 pulse({vdd} 0 {t0+30p} {tr} {tr} {per/2-tr} {per})
X10 ref d10 b10 e10 vaux 0 bbpd
Cl10 e10 0 5f   $ logic input
Vd11 d11 0 pulse(0 {vdd} {t0+35p} {tr} {tr} {per/2-tr} {per})
Vb11 b11 0 pulse({vdd} 0 {t0+35p} {tr} {tr} {per/2-tr} {per})
X11 ref d11 b11 e11 vaux 0 bbpd
Cl11 e11 0 5f   $ logic input
Vd12 d12 0 pulse(0 {vdd} {t0+40p} {tr} {tr} {per/2-tr} {per})
Vb12 b12 0 pulse({vdd} 0 {t0+40p} {tr} {tr} {per/2-tr} {per})
X12 ref d12 b12 e12 vaux 0 bbpd
Cl12 e12 0 5f   $ logic input
Vd13 d13 0 pulse(0 {vdd} {t0+45p} {tr} {tr} {per/2-tr} {per})
Vb13 b13 0 pulse({vdd} 0 {t0+45p} {tr} {tr} {per/2-tr} {per})
X13 ref d13 b13 e13 vaux 0 bbpd
Cl13 e13 0 5f   $ logic input
Vd14 d14 0 pulse(0 {vdd} {t0+50p} {tr} {tr} {per/2-tr} {per})
Vb14 b14 0 pulse({vdd} 0 {t0+50p} {tr} {tr} {per/2-tr} {per})
X14 ref d14 b14 e14 vaux 0 bbpd
Cl14 e14 0 5f   $ logic input
Vd15 d15 0 pulse(0 {vdd} {t0+55p} {tr} {tr} {per/2-tr} {per})
Vb15 b15 0 pulse({vdd} 0 {t0+55p} {tr} {tr} {per/2-tr} {per})
X15 ref d15 b15 e15 vaux 0 bbpd
Cl15 e15 0 5f   $ logic input
Vd16 d16 0 pulse(0 {vdd} {t0+60p} {tr} {tr} {per/2-tr} {per})
Vb16 b16 0 pulse({vdd} 0 {t0+60p} {tr} {tr} {per/2-tr} {per})
X16 ref d16 b16 e16 vaux 0 bbpd
Cl16 e16 0 5f   $ logic input
Vd17 d17 0 pulse(0 {vdd} {t0+65p} {tr} {tr} {per/2-tr} {per})
Vb17 b17 0 pulse({vdd} 0 {t0+65p} {tr} {tr} {per/2-tr} {per})
X17 ref d17 b17 e17 vaux 0 bbpd
Cl17 e17 0 5f   $ logic input
Vd18 d18 0 pulse(0 {vdd} {t0+70p} {tr} {tr} {per/2-tr} {per})
Vb18 b18 0 pulse({vdd} 0 {t0+70p} {tr} {tr} {per/2-tr} {per})
X18 ref d18 b18 e18 vaux 0 bbpd
Cl18 e18 0 5f   $ logic input
Vd19 d19 0 pulse(0 {vdd} {t0+75p} {tr} {tr} {per/2-tr} {per})
Vb19 b19 0 pulse({vdd} 0 {t0+75p} {tr} {tr} {per/2-tr} {per})
X19 ref d19 b19 e19 vaux 0 bbpd
Cl19 e19 0 5f   $ logic input
Vd20 d20 0 pulse(0 {vdd} {t0+80p} {tr} {tr} {per/2-tr} {per})
Vb20 b20 0 pulse({vdd} 0 {t0+80p} {tr} {tr} {per/2-tr} {per})
X20 ref d20 b20 e20 vaux 0 bbpd
Cl20 e20 0 5f   $ logic input
Vd21 d21 0 pulse(0 {vdd} {t0+85p} {tr} {tr} {per/2-tr} {per})
Vb21 b21 0 pulse({vdd} 0 {t0+85p} {tr} {tr} {per/2-tr} {per})
X21 ref d21 b21 e21 vaux 0 bbpd
Cl21 e21 0 5f   $ logic input
Vd22 d22 0 pulse(0 {vdd} {t0+90p} {tr} {tr} {per/2-tr} {per})
Vb22 b22 0 pulse({vdd} 0 {t0+90p} {tr} {tr} {per/2-tr} {per})
X22 ref d22 b22 e22 vaux 0 bbpd
Cl22 e22 0 5f   $ logic input
Vd23 d23 0 pulse(0 {vdd} {t0+95p} {tr} {tr} {per/2-tr} {per})
Vb23 b23 0 pulse({vdd} 0 {t0+95p} {tr} {tr} {per/2-tr} {per})
X23 ref d23 b23 e23 vaux 0 bbpd
Cl23 e23 0 5f   $ logic input
Vd24 d24 0 pulse(0 {vdd} {t0+100p} {tr} {tr} {per/2-tr} {per})
Vb24 b24 0 pulse({vdd} 0 {t0+100p} {tr} {tr} {per/2-tr} {per})
X24 ref d24 b24 e24 vaux 0 bbpd
Cl24 e24 0 5f   $ logic input
.control
set num_threads=1
tran 1p 28n 0 5p
meas tran v0 find v(e0) at=26n
meas tran v1 find v(e1) at=26n
meas tran v2 find v(e2) at=26n
meas tran v3 find v(e3) at=26n
meas tran v4 find v(e4) at=26n
meas tran v5 find v(e5) at=26n
meas tran v6 find v(e6) at=26n
meas tran v7 find v(e7) at=26n
meas tran v8 find v(e8) at=26n
meas tran v9 find v(e9) at=26n
meas tran v10 find v(e10) at=26n
meas tran v11 find v(e11) at=26n
meas tran v12 find v(e12) at=26n
meas tran v13 find v(e13) at=26n
meas tran v14 find v(e14) at=26n
meas tran v15 find v(e15) at=26n
meas tran v16 find v(e16) at=26n
meas tran v17 find v(e17) at=26n
meas tran v18 find v(e18) at=26n
meas tran v19 find v(e19) at=26n
meas tran v20 find v(e20) at=26n
meas tran v21 find v(e21) at=26n
meas tran v22 find v(e22) at=26n
meas tran v23 find v(e23) at=26n
meas tran v24 find v(e24) at=26n
meas tran ip avg i(vp) from=11n to=21n
let flip = 99
if (v0 > 0.9) & (v1 < 0.9)
  let flip = -17.5
end
if (v1 > 0.9) & (v2 < 0.9)
  let flip = -12.5
end
if (v2 > 0.9) & (v3 < 0.9)
  let flip = -7.5
end
if (v3 > 0.9) & (v4 < 0.9)
  let flip = -2.5
end
if (v4 > 0.9) & (v5 < 0.9)
  let flip = 2.5
end
if (v5 > 0.9) & (v6 < 0.9)
  let flip = 7.5
end
if (v6 > 0.9) & (v7 < 0.9)
  let flip = 12.5
end
if (v7 > 0.9) & (v8 < 0.9)
  let flip = 17.5
end
if (v8 > 0.9) & (v9 < 0.9)
  let flip = 22.5
end
if (v9 > 0.9) & (v10 < 0.9)
  let flip = 27.5
end
if (v10 > 0.9) & (v11 < 0.9)
  let flip = 32.5
end
if (v11 > 0.9) & (v12 < 0.9)
  let flip = 37.5
end
if (v12 > 0.9) & (v13 < 0.9)
  let flip = 42.5
end
if (v13 > 0.9) & (v14 < 0.9)
  let flip = 47.5
end
if (v14 > 0.9) & (v15 < 0.9)
  let flip = 52.5
end
if (v15 > 0.9) & (v16 < 0.9)
  let flip = 57.5
end
if (v16 > 0.9) & (v17 < 0.9)
  let flip = 62.5
end
if (v17 > 0.9) & (v18 < 0.9)
  let flip = 67.5
end
if (v18 > 0.9) & (v19 < 0.9)
  let flip = 72.5
end
if (v19 > 0.9) & (v20 < 0.9)
  let flip = 77.5
end
if (v20 > 0.9) & (v21 < 0.9)
  let flip = 82.5
end
if (v21 > 0.9) & (v22 < 0.9)
  let flip = 87.5
end
if (v22 > 0.9) & (v23 < 0.9)
  let flip = 92.5
end
if (v23 > 0.9) & (v24 < 0.9)
  let flip = 97.5
end
if flip = 99
  echo "ERROR: early does not flip inside -20..+100 ps"
  quit 1
end
let p = -ip*1.8e3
echo "bbpd_balance_ps = $&flip"
echo "bbpd_power_mw = $&p"
echo "early at -20 ps = $&v0"
echo "early at -15 ps = $&v1"
echo "early at -10 ps = $&v2"
echo "early at -5 ps = $&v3"
echo "early at 0 ps = $&v4"
echo "early at 5 ps = $&v5"
echo "early at 10 ps = $&v6"
echo "early at 15 ps = $&v7"
echo "early at 20 ps = $&v8"
echo "early at 25 ps = $&v9"
echo "early at 30 ps = $&v10"
echo "early at 35 ps = $&v11"
echo "early at 40 ps = $&v12"
echo "early at 45 ps = $&v13"
echo "early at 50 ps = $&v14"
echo "early at 55 ps = $&v15"
echo "early at 60 ps = $&v16"
echo "early at 65 ps = $&v17"
echo "early at 70 ps = $&v18"
echo "early at 75 ps = $&v19"
echo "early at 80 ps = $&v20"
echo "early at 85 ps = $&v21"
echo "early at 90 ps = $&v22"
echo "early at 95 ps = $&v23"
echo "early at 100 ps = $&v24"
.endc
.end
