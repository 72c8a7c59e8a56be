* cp: matched current-steering charge pump, always on (korclk)
* Icp = 9 x ib = 450 uA (ib = 50 uA = vmid/Rref from bias); r33 high scales both currents by 0.94
* (a switched extra finger on the reference diode).
* Steering: each source's current is steered between out and idle by a pair of equal NMOS switches,
* and the up and down pairs are the same device, driven by the PFD's two identical drivers:
*   up high  -> the PMOS source's current goes to out (sources, vctl rises); upb high -> to idle;
*   dn high  -> the NMOS source's current comes from out (sinks);            dnb high -> from idle.
* Both gates of a pair are high while it changes over (make before break), so neither source's node
* (tp, tn) is ever left floating and no charge is stored there at a switching edge. With one switch
* type and one gate polarity on both sides, the up and down on-windows match by construction (a PMOS
* up switch needed an extra inverter in its drive and cost 43 ps of systematic skew, see failures).
* Matching: a 1/9 replica (one source unit and one switch unit of each kind, switches on) and an
* amplifier set the PMOS gate vbp so that, at the replica node x = out, the PMOS and NMOS currents
* are equal at the working point. Rx from x to idle makes x a low-impedance node, so the replica loop
* has one dominant pole (vbp) and settles in 60-90 ns from a 150 mV kick on vbp (see failures).
* A unity-gain buffer holds idle at out's voltage (within 1 mV at every corner), so each source keeps
* its drain voltage whichever way it is steered: no charge sharing at the switching instants.
* Ports: up upb dn dnb (from the PFD, vddd levels, active high), ib (50 uA sunk into the diode here),
*        r33 (high for divide-by-33), out (vctl), vdda, vssa.
* Units: NMOS source 8/1, PMOS source 24/1 at 50 uA (L = 1 um for low gds, so Icp moves little
* with vctl around vmid); switch 4/0.15 lvt. The main devices are 9 units each (m = 9), so the
* replica is an exact 1/9 copy. MOS count: 23.
.subckt cp up upb dn dnb ib r33 out vdda vssa
* ---- NMOS reference and divide-by-33 step ----
XMn0   ib   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 m=1        $ reference diode, one unit at 50 uA
XMn0x  n33  ib   vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=1 m=1     $ r33 finger: diode grows by 1/0.94-1, so every copy drops to 0.94 (width trimmed in simulation for narrow-width effect)
XMs33  ib   r33  n33  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1     $ r33 switch: few mV drop at 3 uA, negligible error
* ---- main current sources and steering switches ----
XMnt   tn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 m=9        $ down source: 9 units = 450 uA
XMpt   tp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 m=9       $ up source: 9 units, gate from the replica amplifier
XMsu1  tp   up   out  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=9 $ up switch to out: 9 x 4 um lvt, about 0.05 V drop at tt; its source is out (VGS 0.9 V with body effect), so at ss_hot 4 um units are the least that keep the PMOS source saturated
XMsu2  tp   upb  idle vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=9 $ up switch to idle: equal to XMsu1
XMsd1  out  dn   tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=9 $ down switch from out: equal to XMsu1, so its gate load matches the up side's
XMsd2  idle dnb  tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=9 $ down switch from idle: equal to XMsd1
* ---- replica branch (1/9 scale, switches on) ----
XMpr   xp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 m=1       $ one unit of the up source
XMspr  xp   vdda x    vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=1 $ one unit of XMsu1: same drop at 1/9 current
XMsnr  x    vdda xn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=1 $ one unit of XMsd1
XMnr   xn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 m=1        $ one unit of the down source
XRx    x    idle vssa sky130_fd_pr__res_xhigh_po_0p35 l=17.5          $ Rx about 100 kOhm: x's pole far above the loop's crossover; carries only the buffer offset / Rx (nA)
* ---- replica amplifier: drives vbp until x = out ----
XMa1   a    x    ta   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1  $ input on x (non-inverting side); lvt keeps the tail in saturation at out = 0.9 V
XMa2   vbp  out  ta   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1  $ input on out
XMa3   a    a    vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=1        $ mirror load; its diode voltage sits near vbp
XMa4   vbp  a    vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=1        $ mirror load, output
XMa5   ta   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=1        $ tail 25 uA (half a unit), mirrored from ib
XCvbp  vbp  vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20                 $ 0.8 pF: with the sources' gates, the dominant pole of the replica loop
* ---- unity-gain buffer: idle follows out ----
XMb1   b    out  tb   vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1  $ PMOS input on out: the NMOS mirror's diode then sits near idle's voltage
XMb2   idle idle tb   vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1  $ input on idle (feedback)
XMb3   b    b    vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 m=1        $ mirror load: 2/1 puts the diode at about 0.9 V, equal to idle, so the offset is under 1 mV (4/1 gave -3.5 mV)
XMb4   idle b    vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 m=1        $ mirror load, output
XMb5   tb   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 m=1       $ tail: one up-source unit, 50 uA
XCidle idle vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22                 $ 1 pF: holds idle while a skewed pulse steers one source alone
* ---- estimated wire loads (block not drawn yet) ----
Cw_out  out  vssa 5f   $ estimate: route to the filter
Cw_idle idle vssa 3f   $ estimate
Cw_tn   tn   vssa 3f   $ estimate
Cw_tp   tp   vssa 3f   $ estimate
Cw_vbp  vbp  vssa 3f   $ estimate
Cw_ib   ib   vssa 5f   $ estimate: route from bias
.ends cp
