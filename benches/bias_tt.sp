* bias_tt: information bench of the bias block at tt (korclk)
* Run from the project root: ngspice -b benches/bias_tt.sp
* Case 1: supply on, en steps low -> high at 200 ns: off current, start-up time, settled currents.
* Case 2: en tied to vdda, supply ramps 0 -> vdd in 1 us: start-up from zero current.
* Loads as in the loop: ib_vco into a VCO-tail-like NMOS diode, ib_cp into the pump's 8/1 diode;
* vmid from the real lf_prop. Prints name = number.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include cells/bias.spice
.include cells/lf_prop.spice
.options num_threads=1 method=trap reltol=1e-4
* case 1
Vdd1 vdd1 0 {vdd}
Ven1 en1 0 pwl(0 0 200n 0 201n {vdd})
Vdl1 vdl1 0 {vdd}
Xlf1 vctl1 vmid1 vdl1 0 lf_prop
Xb1 en1 vmid1 ibv1 ibc1 vdd1 0 bias
Vmv1 ibv1 dv1 0
XMv1 dv1 dv1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5     $ stand-in for the VCO tail diode
Vmc1 ibc1 dc1 0
XMc1 dc1 dc1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1        $ the pump's reference diode
* case 2
Vdd2 vdd2 0 pwl(0 0 1u {vdd})
Xlf2 vctl2 vmid2 vdd2 0 lf_prop           $ vmid ramps with the supply
Xb2 vdd2 vmid2 ibv2 ibc2 vdd2 0 bias
Vmv2 ibv2 dv2 0
XMv2 dv2 dv2 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5
Vmc2 ibc2 dc2 0
XMc2 dc2 dc2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1
* a copy of the filter's R, to print Icp*R = 9 ib_cp R
Vr rr 0 1
XRr rr 0 0 sky130_fd_pr__res_high_po_0p35 l=9.08
.control
set num_threads=1
tran 0.5n 3u
meas tran ioff avg i(vdd1) from=100n to=195n
meas tran ibv avg i(vmv1) from=2.5u to=3u
meas tran ibc avg i(vmc1) from=2.5u to=3u
meas tran idd avg i(vdd1) from=2.5u to=3u
meas tran vsup avg v(vdd1) from=2.5u to=3u
meas tran vmid avg v(vmid1) from=2.5u to=3u
meas tran ir find i(vr) at=2.9u
let ic99 = 0.99*ibc
let iv99 = 0.99*ibv
meas tran tc99 when i(vmc1)=ic99 rise=1 from=200n
meas tran tv99 when i(vmv1)=iv99 rise=1 from=200n
meas tran ibc2 avg i(vmc2) from=2.5u to=3u
meas tran ibv2 avg i(vmv2) from=2.5u to=3u
* every measure is checked: a failed one keeps an old value
if ( tc99 < 200e-9 ) | ( tv99 < 200e-9 )
  echo "ERROR: start-up measure failed"
  quit 1
end
let off_ua = abs(ioff)*1e6
let ib_vco_ua = ibv*1e6
let ib_cp_ua = ibc*1e6
let power_mw = -idd*vsup*1e3
let start_ns = (max(tc99,tv99)-200e-9)*1e9
let ramp_ib_cp_ua = ibc2*1e6
let ramp_ib_vco_ua = ibv2*1e6
let icp_r_v = 9*ibc/(-ir)
echo "bias_off_current_ua = $&off_ua"
echo "bias_ib_vco_ua = $&ib_vco_ua"
echo "bias_ib_cp_ua = $&ib_cp_ua"
echo "bias_power_mw = $&power_mw"
echo "bias_start_ns = $&start_ns"
echo "bias_ramp_ib_vco_ua = $&ramp_ib_vco_ua"
echo "bias_ramp_ib_cp_ua = $&ramp_ib_cp_ua"
echo "bias_vmid_v = $&vmid"
echo "bias_icp_times_r_v = $&icp_r_v"
.endc
.end
