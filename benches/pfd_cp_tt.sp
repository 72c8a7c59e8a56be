* pfd_cp_tt: information bench of the PFD and charge pump (with the proportional filter) at tt (korclk)
* Run from the project root: ngspice -b benches/pfd_cp_tt.sp
* 1. Static pump currents at out = vmid (operating points, r33 = 0 and 1): up alone (the down pair
*    both off, so the sink carries nothing), down alone (the up pair both off), and both on (the
*    net Iup - Idn; nothing is steered to idle, so the replica and the idle buffer stay undisturbed).
* 2. Three PFD + pump + bias copies with out held at vmid, at skews of -5, 0 and +5 ps (skew = div
*    rising edge minus ref rising edge). Every pump starts with vbp 150 mV and idle 200 mV away from
*    their settled values (.ic), so the replica loop's settling is part of the run. Net charge into
*    out per reference cycle, averaged over the 25 cycles after 200 ns; the zero-charge skew is the
*    zero of the fitted line. At 0 ps: the up and down pulse widths (the reset pulse), the settling
*    time (end of the last 10 ns cycle whose charge is more than 0.45 fC, 1 ps of Icp, from the
*    settled value, or whose idle - out exceeds 2 mV), idle - out and x - out, and each block's power.
* 3. A fourth copy into the real lf_prop (plus a 0.3 pF stand-in for the proportional varactor) at a
*    +30 ps skew: vmid error and ripple under pump current, after 200 ns.
* Prints name = number; a failed measure stops the run with exit code 1.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/pfd.spice
.include cells/cp.spice
.include cells/lf_prop.spice
.include cells/bias.spice
.options num_threads=1 method=trap reltol=1e-4
.param per=10n t0=1n tr=40p

Vpfd  vddp 0 {vdd}
Vcp   vdda_cp 0 {vdd}
Vlf   vdda_lf 0 {vdd}
Vbias vdda_b 0 {vdd}
Vaux  vaux 0 {vdd}
Ven   en 0 {vdd}
Vr33  r33 0 0
Vlo   lo 0 0
Vhi   hi 0 {vdd}
Xlfref vctlref vmidref vaux 0 lf_prop     $ vmid for the held outputs and the biases
Eh    held 0 vmidref 0 1                  $ out = vmid

* ---- 1. static: A up alone, B down alone, C both on ----
XbA en vmidref ibvA ibA vaux 0 bias
XbB en vmidref ibvB ibB vaux 0 bias
XbC en vmidref ibvC ibC vaux 0 bias
XcpA hi lo lo lo ibA r33 outA vaux 0 cp
XcpB lo lo hi lo ibB r33 outB vaux 0 cp
XcpC hi lo hi lo ibC r33 outC vaux 0 cp
VoA outA held 0
VoB outB held 0
VoC outC held 0
RvA ibvA 0 5k
RvB ibvB 0 5k
RvC ibvC 0 5k

* ---- 2. PFD + pump at three skews, out held at vmid ----
Vref ref  0 pulse(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})
Vd1  div1 0 pulse(0 {vdd} {t0-5p} {tr} {tr} {per/2-tr} {per})
Vd2  div2 0 pulse(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})
Vd3  div3 0 pulse(0 {vdd} {t0+5p} {tr} {tr} {per/2-tr} {per})
Xp1 ref div1 en up1 upb1 dn1 dnb1 vaux 0 pfd
Xp2 ref div2 en up2 upb2 dn2 dnb2 vddp 0 pfd
Xp3 ref div3 en up3 upb3 dn3 dnb3 vaux 0 pfd
Xb1 en vmidref ibv1 ib1 vaux 0 bias
Xb2 en vmidref ibv2 ib2 vdda_b 0 bias
Xb3 en vmidref ibv3 ib3 vaux 0 bias
Rv3 ibv1 0 5k
Rv4 ibv2 0 5k
Rv5 ibv3 0 5k
Xc1 up1 upb1 dn1 dnb1 ib1 r33 o1 vaux 0 cp
Xc2 up2 upb2 dn2 dnb2 ib2 r33 o2 vdda_cp 0 cp
Xc3 up3 upb3 dn3 dnb3 ib3 r33 o3 vaux 0 cp
Vo1 o1 held 0
Vo2 o2 held 0
Vo3 o3 held 0
* start-up kick of the replica loop and the idle buffer (settled: vbp about 0.55 V, idle = out)
.ic v(xc1.vbp)=0.70 v(xc2.vbp)=0.70 v(xc3.vbp)=0.70 v(xc1.idle)=1.1 v(xc2.idle)=1.1 v(xc3.idle)=1.1

* ---- 3. PFD + pump into the real filter at +30 ps ----
Vd4  div4 0 pulse(0 {vdd} {t0+30p} {tr} {tr} {per/2-tr} {per})
Xp4 ref div4 en up4 upb4 dn4 dnb4 vaux 0 pfd
Xb4 en vmid4 ibv4 ib4 vaux 0 bias
Rv6 ibv4 0 5k
Xc4 up4 upb4 dn4 dnb4 ib4 r33 vctl4 vaux 0 cp
Xlf4 vctl4 vmid4 vdda_lf 0 lf_prop
Cvar vctl4 0 0.3p    $ stand-in for the proportional varactor (assumed 0.3 pF)

.control
set num_threads=1
let bad = 0
* ---- 1 ----
op
let iup32 = i(voa)*1e6
let idn32 = -i(vob)*1e6
let net32 = i(voc)*1e6
set s_iup32 = "$&iup32"
set s_idn32 = "$&idn32"
set s_net32 = "$&net32"
alter vr33 dc = 1.8
op
let iup33 = i(voa)*1e6
let idn33 = -i(vob)*1e6
let net33 = i(voc)*1e6
let iup32 = $s_iup32
let idn32 = $s_idn32
let net32 = $s_net32
let ratio33 = (iup33+idn33)/(iup32+idn32)
let mism = 100*net32/(0.5*(iup32+idn32))
let mism33 = 100*net33/(0.5*(iup33+idn33))
echo "icp_up_r32_ua = $&iup32"
echo "icp_dn_r32_ua = $&idn32"
echo "icp_up_r33_ua = $&iup33"
echo "icp_dn_r33_ua = $&idn33"
echo "icp_r33_ratio = $&ratio33"
echo "icp_both_on_net_r32_ua = $&net32"
echo "icp_both_on_net_r33_ua = $&net33"
echo "icp_up_down_mismatch_r32_pct = $&mism"
echo "icp_up_down_mismatch_r33_pct = $&mism33"
alter vr33 dc = 0
* ---- 2 and 3 ----
tran 2p 451n 0 10p
* every measure starts from a sentinel, so a failed one is caught (ngspice keeps the old value)
let qa = -1e30
let qb = -1e30
let qc = -1e30
let tupr = -1e30
let tupf = -1e30
let tdnr = -1e30
let tdnf = -1e30
let ipfd = -1e30
let icp = -1e30
let ib = -1e30
let vm = -1e30
let vmmax = -1e30
let vmmin = -1e30
let vc = -1e30
let ilf = -1e30
let vdl = -1e30
let didl = -1e30
let dx = -1e30
meas tran qa integ i(vo1) from=200.5n to=450.5n
meas tran qb integ i(vo2) from=200.5n to=450.5n
meas tran qc integ i(vo3) from=200.5n to=450.5n
meas tran tupr when v(up2)=0.9 rise=21
meas tran tupf when v(up2)=0.9 fall=21
meas tran tdnr when v(dn2)=0.9 rise=21
meas tran tdnf when v(dn2)=0.9 fall=21
meas tran ipfd avg i(vpfd) from=200.5n to=450.5n
meas tran icp avg i(vcp) from=200.5n to=450.5n
meas tran ib avg i(vbias) from=200.5n to=450.5n
meas tran vm avg v(vmid4) from=200.5n to=450.5n
meas tran vmmax max v(vmid4) from=200.5n to=450.5n
meas tran vmmin min v(vmid4) from=200.5n to=450.5n
meas tran vc avg v(vctl4) from=200.5n to=450.5n
meas tran ilf avg i(vlf) from=200.5n to=450.5n
meas tran vdl avg v(vdda_lf) from=200.5n to=450.5n
let didle = v(xc2.idle) - v(o2)
let dxo = v(xc2.x) - v(o2)
meas tran didl avg didle from=200.5n to=450.5n
meas tran dx avg dxo from=200.5n to=450.5n
if (qa = -1e30) | (qb = -1e30) | (qc = -1e30) | (ipfd = -1e30) | (icp = -1e30) | (ib = -1e30)
  let bad = 1
end
if (vm = -1e30) | (vmmax = -1e30) | (vmmin = -1e30) | (vc = -1e30) | (ilf = -1e30) | (vdl = -1e30)
  let bad = 1
end
if (didl = -1e30) | (dx = -1e30)
  let bad = 1
end
if (tupr < 200n) | (tupf < tupr) | (tdnr < 200n) | (tdnf < tdnr)
  let bad = 1
end
if bad > 0
  echo "ERROR: a measure failed"
  quit 1
end
* per-cycle charge (fC), mean over 25 cycles
let q1 = qa*1e15/25
let q2 = qb*1e15/25
let q3 = qc*1e15/25
* ---- settling of copy 2: last cycle off by > 0.45 fC or |idle - out| > 2 mV ----
let k = 0
let tset = 0
while k < 45
  let ta = 0.5n + k*10n
  let tb = ta + 10n
  let qk = -1e30
  let dk = -1e30
  meas tran qk integ i(vo2) from=$&ta to=$&tb
  meas tran dk find didle at=$&tb
  if (qk = -1e30) | (dk = -1e30)
    echo "ERROR: a settling measure failed"
    quit 1
  end
  if (abs(qk*1e15 - q2) > 0.45) | (abs(dk) > 2m)
    let tset = tb
  end
  let k = k + 1
end
* least-squares line q = a + b s through (-5, q1), (0, q2), (5, q3)
let b = (q3 - q1)/10
let a = (q1 + q2 + q3)/3
let z = -a/b
let wup = (tupf-tupr)*1e12
let wdn = (tdnf-tdnr)*1e12
let p_pfd = -ipfd*vdl*1e3
let p_cp = -icp*vdl*1e3
let p_bias = -ib*vdl*1e3
let vmid_err = (vm - vdl/2)*1e3
let vmid_pp = (vmmax - vmmin)*1e3
let vctl_off = (vc - vm)*1e3
let p_lf = -ilf*vdl*1e3
let tset_ns = tset*1e9
let didl_mv = didl*1e3
let dx_mv = dx*1e3
echo "cp_charge_m5ps_fc = $&q1"
echo "cp_charge_0ps_fc = $&q2"
echo "cp_charge_p5ps_fc = $&q3"
echo "cp_charge_slope_fc_per_ps = $&b"
echo "zero_charge_skew_ps = $&z"
echo "reset_pulse_up_ps = $&wup"
echo "reset_pulse_dn_ps = $&wdn"
echo "cp_settle_ns = $&tset_ns"
echo "cp_idle_minus_out_mv = $&didl_mv"
echo "cp_x_minus_out_mv = $&dx_mv"
echo "pfd_power_mw = $&p_pfd"
echo "cp_power_mw = $&p_cp"
echo "bias_power_mw = $&p_bias"
echo "lf_vmid_error_mv = $&vmid_err"
echo "lf_vmid_ripple_pp_mv = $&vmid_pp"
echo "lf_vctl_minus_vmid_mv = $&vctl_off"
echo "lf_power_mw = $&p_lf"
.endc
.end
