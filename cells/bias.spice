* Rref has the type of the filter's R, so Icp R = 9 vmid R / Rref and neither the poly sheet nor the
* mobility enters the proportional gain
* the k = 4 nmos and the x4 vco copy are written out as four units, not merged with m = 4, so that
* each unit draws its own mismatch
.subckt bias en vmid ib_vco ib_cp vdda vssa

* beta multiplier
XMP1  vgn  vgp  vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=1         $ branch a source, 25 uA
XMP2  vgp  vgp  vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=1         $ branch b diode, equal to XMP1
XMN1  vgn  vgn  vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=1         $ unit nmos diode
XMN2a vgp  vgn  ns   vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=1         $ k = 4 in four units: their vov deficit sits across Rs
XMN2b vgp  vgn  ns   vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=1         $ k unit 2
XMN2c vgp  vgn  ns   vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=1         $ k unit 3
XMN2d vgp  vgn  ns   vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=1         $ k unit 4
XRs   ns   vssa vssa sky130_fd_pr__res_high_po_0p35 l=2.85             $ sets 25 uA with k = 4, trimmed in simulation

* start-up
XMst1 st   x    vgp  vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=1     $ on while x is low (v/r loop not running), off once x sits at vmid above vgn; lvt because its well at vdda raises the threshold, l = 2 um for low leakage at ff hot
XMst2 st   en   vgn  vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1       $ en switch, source at vgn so that it is fully on

* enable
XMen1 vgp  en   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1   $ en low: beta-multiplier gates to vdda
XMen2 vgr  en   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1   $ en low: v/r gates to vdda, and the amplifier tail starves with vgn

* vco tail reference
XMPva ib_vco vgp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=1        $ x4 copy of XMP2 in four units: 100 uA out
XMPvb ib_vco vgp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=1        $ copy unit 2
XMPvc ib_vco vgp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=1        $ copy unit 3
XMPvd ib_vco vgp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=1        $ copy unit 4

* v/r reference, ib_cp = vmid / Rref
XMo1  oa   x    to   vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1     $ input on x (diode side), lvt keeps the tail saturated at 0.9 V
XMo2  vgr  vmid to   vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1     $ input on vmid, long l for low offset
XMo3  oa   oa   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1     $ mirror diode, lvt like XMPr so its voltage matches vgr (no systematic offset)
XMo4  vgr  oa   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1     $ mirror load, output vgr
XMo5  to   vgn  vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=1         $ tail equal to XMN1, 25 uA for slew at start
XMPr  x    vgr  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=1    $ pass device, 50 uA into Rref; lvt keeps vgr (0.6 to 1.0 V over the corners) inside the amplifier's range, l = 2 um for copy accuracy
XMPc  ib_cp vgr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=1    $ 1:1 copy to the pump
XRref x    vssa vssa sky130_fd_pr__res_high_po_0p35 l=17.12           $ 18.0 kohm at tt, 0.9 V / 18 k = 50 uA
XCgr  vgr  vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22                  $ 1 pF, dominant pole of the v/r loop, far below the pole at x

* estimated wire loads (block not drawn yet)
Cw_vgp vgp vssa 3f   $ estimate
Cw_vgn vgn vssa 3f   $ estimate
Cw_x   x   vssa 3f   $ estimate
Cw_vgr vgr vssa 3f   $ estimate
Cw_ibv ib_vco vssa 10f $ estimate, route to the vco core
Cw_ibc ib_cp  vssa 5f  $ estimate, route to the pump
.ends bias
