* cp: matched current-steering charge pump, always on (korclk)
* Icp = 9 x ib = 450 uA (ib = 50 uA = vmid/Rref from bias); r33 high scales both currents by 0.94
* (a switched extra finger on the reference diode). The PMOS source current is set by a replica
* branch and amplifier so that, at the replica node X = out, the PMOS and NMOS currents are equal
* (up/down matching at the working point, not only at one VDS). A unity-gain buffer holds the idle
* node at out's voltage, so each current source keeps its VDS whichever way it is steered: no charge
* sharing at the switching instants.
* Steering: up high -> upb low -> PMOS current into out (sources, vctl rises);
*           dn high -> NMOS current from out (sinks). Both off -> both currents meet at idle.
* Ports: up upb dn dnb (from the PFD, vddd levels), ib (50 uA sunk into the diode here),
*        r33 (high for divide-by-33), out (vctl), vdda, vssa.
* Unit of the current sources: NMOS 8/1 um, PMOS 24/1 um at 50 uA (Vov about 0.25 / 0.35 V; L = 1 um
* for low gds, so Icp moves little with vctl around vmid). MOS count: 23.
.subckt cp up upb dn dnb ib r33 out vdda vssa
* ---- NMOS reference and divide-by-33 step ----
XMn0   ib   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 m=1        $ reference diode, one unit at 50 uA
XMn0x  n33  ib   vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=1 m=1     $ r33 finger: diode grows by 1/0.94-1, so every copy drops to 0.94 (width trimmed in simulation for narrow-width effect)
XMs33  ib   r33  n33  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1     $ r33 switch: few mV drop at 3 uA, negligible error
* ---- main current sources and steering switches ----
XMnt   tn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 m=9        $ down source: 9 units = 450 uA
XMpt   tp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 m=9       $ up source: 9 units, gate from the replica amplifier
XMsn1  out  dn   tn   vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=1 $ down switch to out: lvt, its source sits near 0.8 V; about 0.1 V at 450 uA
XMsn2  idle dnb  tn   vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=1 $ down switch to idle: matches XMsn1
XMsp1  out  upb  tp   vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=1 $ up switch to out: lvt (VSG is only about 1 V; its shortest L is 0.35 um)
XMsp2  idle up   tp   vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=1 $ up switch to idle: matches XMsp1
* ---- replica branch (1/9 scale, switches on) ----
XMpr   xp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 m=1       $ one unit of the up source
XMspr  x    vssa xp   vdda sky130_fd_pr__pfet_01v8_lvt w=2.22 l=0.35 m=1 $ 1/9 of XMsp1: same drop at 1/9 current
XMsnr  x    vdda xn   vssa sky130_fd_pr__nfet_01v8_lvt w=0.67 l=0.15 m=1 $ 1/9 of XMsn1
XMnr   xn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 m=1        $ one unit of the down source
* ---- replica amplifier: drives vbp until x = out ----
XMa1   a    x    ta   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1  $ input on x (non-inverting side); lvt keeps the tail in saturation at out = 0.9 V
XMa2   vbp  out  ta   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1  $ input on out
XMa3   a    a    vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=1        $ mirror load; its diode voltage sits near vbp
XMa4   vbp  a    vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=1        $ mirror load, output
XMa5   ta   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=1        $ tail 25 uA (half a unit), mirrored from ib so the amplifier offset stays small (see failures: a poly tail moved idle by 25 mV)
XCvbp  vbp  vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20                 $ 0.8 pF: dominant pole of the replica loop, holds vbp against switching kicks
* ---- unity-gain buffer: idle follows out ----
XMb1   b    out  tb   vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=1  $ input on out (non-inverting)
XMb2   idle idle tb   vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=1  $ input on idle (feedback); gm about 0.4 mS
XMb3   b    b    vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=1        $ mirror load
XMb4   idle b    vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=1        $ mirror load, output
XMb5   tb   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 m=1        $ tail 50 uA: output resistance about 5 kOhm
XCidle idle vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22                 $ 1 pF: holds idle while a skewed pulse steers one source alone
* ---- estimated wire loads (block not drawn yet) ----
Cw_out  out  vssa 5f   $ estimate: route to the filter
Cw_idle idle vssa 3f   $ estimate
Cw_tn   tn   vssa 3f   $ estimate
Cw_tp   tp   vssa 3f   $ estimate
Cw_vbp  vbp  vssa 3f   $ estimate
Cw_ib   ib   vssa 5f   $ estimate: route from bias
.ends cp
