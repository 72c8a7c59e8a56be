* bias: beta-multiplier bias with start-up and V/R pump reference (korclk)
* Beta multiplier (MN1 : MN2 = 1 : 4, Rs) sets 25 uA a branch; ib_vco is a x4 PMOS copy (100 uA out).
* ib_cp = vmid / Rref (50 uA): an amplifier forces vmid across Rref (res_high_po_0p35, the type of the
* filter's R), and a PMOS copy of that current leaves through ib_cp into the pump's diode.
* So Icp * R = 9 vmid R / Rref: the poly sheet and the mobility drop out of the proportional gain.
* Start-up: an NMOS diode and an en switch from vgp to vgn conduct only while vgp - vgn > Vth (the
* zero-current state; running, vgp sits below vgn). en low: vgp and vgr pulled to vdda (every PMOS off), start-up open, the
* amplifier tail (mirrored from vgn) starves: zero current.
* Ports: en (logic high = on, vdda level), vmid (from lf_prop), ib_vco, ib_cp (sourced out), vdda, vssa.
* MOS count: 16.
.subckt bias en vmid ib_vco ib_cp vdda vssa
* ---- beta multiplier ----
XMP1  vgn  vgp  vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=1         $ branch A source, 25 uA
XMP2  vgp  vgp  vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=1         $ branch B diode, equal to XMP1
XMN1  vgn  vgn  vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=1         $ unit NMOS diode
XMN2  vgp  vgn  ns   vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=4         $ K = 4 NMOS: its Vov deficit sits across Rs
XRs   ns   vssa vssa sky130_fd_pr__res_high_po_0p35 l=2.85             $ Rs: sets 25 uA with K = 4 (trimmed in simulation)
* ---- start-up (no current once running: vgp - vgn is negative) ----
XMst1 vgp  vgp  st   vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1       $ diode from vgp: conducts only while vgp - vgn > Vth (zero-current state); running, vgp < vgn
XMst2 st   en   vgn  vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1       $ en switch, source at vgn so it is fully on: kicks tens of uA into vgn
* ---- enable ----
XMen1 vgp  en   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1   $ en low: beta-multiplier PMOS gates to vdda
XMen2 vgr  en   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1   $ en low: V/R PMOS gates to vdda
* ---- VCO tail reference ----
XMPv  ib_vco vgp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=4        $ x4 copy of XMP2: 100 uA out
* ---- V/R: ib_cp = vmid / Rref ----
XMo1  oa   x    to   vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1     $ input on x (diode side): lvt keeps the tail saturated at 0.9 V
XMo2  vgr  vmid to   vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1     $ input on vmid; long L for low offset
XMo3  oa   oa   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1     $ mirror load (diode); lvt like XMPr so its voltage matches vgr (no systematic offset)
XMo4  vgr  oa   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1     $ mirror load, output vgr
XMo5  to   vgn  vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=1         $ tail: equal to XMN1, 25 uA (slew for a fast start)
XMPr  x    vgr  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=1    $ pass device: 50 uA into Rref; lvt keeps vgr near 1.1 V, inside the amplifier's range; L = 2 um for copy accuracy
XMPc  ib_cp vgr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=1    $ 1:1 copy to the pump
XRref x    vssa vssa sky130_fd_pr__res_high_po_0p35 l=17.12           $ 18.0 kOhm at tt: 0.9 V / 18 k = 50 uA
XCgr  vgr  vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22                  $ 1 pF: dominant pole of the V/R loop, far below the pole at x
* ---- estimated wire loads (block not drawn yet) ----
Cw_vgp vgp vssa 3f   $ estimate
Cw_vgn vgn vssa 3f   $ estimate
Cw_x   x   vssa 3f   $ estimate
Cw_vgr vgr vssa 3f   $ estimate
Cw_ibv ib_vco vssa 10f $ estimate: route to the VCO core
Cw_ibc ib_cp  vssa 5f  $ estimate: route to the pump
.ends bias
