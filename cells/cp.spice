* cp: charge pump with steered sources, replica loop and idle buffer
.subckt cp up upb dn dnb ib r33 out vdda vssa
* reference and divide-by-33 step
XMn0   ib   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 m=1        $ reference diode, one unit at 50 uA
XMn0x  n33  ib   vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=1 m=1     $ r33 finger: diode grows by 1/0.94-1, so every copy drops to 0.94 (width trimmed in simulation for narrow-width effect)
XMs33  ib   r33  n33  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1     $ r33 switch: few mV drop at 3 uA, negligible error

* main sources and steering switches
* the units are written out, not merged with m = 9, so that each draws its own mismatch. Both gates
* of a switch pair are high while it changes over, so tp and tn are never left floating.
XMnt1 tn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1  $ down source: 9 units = 450 uA
XMnt2 tn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1
XMnt3 tn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1
XMnt4 tn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1
XMnt5 tn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1
XMnt6 tn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1
XMnt7 tn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1
XMnt8 tn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1
XMnt9 tn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1
XMpt1 tp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1  $ up source: 9 units, gate from the replica amplifier
XMpt2 tp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1
XMpt3 tp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1
XMpt4 tp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1
XMpt5 tp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1
XMpt6 tp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1
XMpt7 tp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1
XMpt8 tp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1
XMpt9 tp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1
XMsu1_1 tp   up   out  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15  $ up switch to out: 9 x 4 um lvt, about 0.05 V drop at tt; its source is out (VGS 0.9 V with body effect), so at ss_hot 4 um units are the least that keep the PMOS source saturated
XMsu1_2 tp   up   out  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu1_3 tp   up   out  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu1_4 tp   up   out  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu1_5 tp   up   out  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu1_6 tp   up   out  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu1_7 tp   up   out  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu1_8 tp   up   out  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu1_9 tp   up   out  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu2_1 tp   upb  idle vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15  $ up switch to idle: equal to XMsu1
XMsu2_2 tp   upb  idle vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu2_3 tp   upb  idle vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu2_4 tp   upb  idle vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu2_5 tp   upb  idle vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu2_6 tp   upb  idle vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu2_7 tp   upb  idle vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu2_8 tp   upb  idle vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsu2_9 tp   upb  idle vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd1_1 out  dn   tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15  $ down switch from out: equal to XMsu1, so its gate load matches the up side's
XMsd1_2 out  dn   tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd1_3 out  dn   tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd1_4 out  dn   tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd1_5 out  dn   tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd1_6 out  dn   tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd1_7 out  dn   tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd1_8 out  dn   tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd1_9 out  dn   tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd2_1 idle dnb  tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15  $ down switch from idle: equal to XMsd1
XMsd2_2 idle dnb  tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd2_3 idle dnb  tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd2_4 idle dnb  tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd2_5 idle dnb  tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd2_6 idle dnb  tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd2_7 idle dnb  tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd2_8 idle dnb  tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMsd2_9 idle dnb  tn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15

* kick cancellation on out
* the switches' gate edges raised out by 40 mV a pulse on the loop filter and put the zero-charge
* point 14 ps off. The dummies take that kick back, driven by local inverters from vdda because upb
* and dnb are both high at each change-over.
XMiu1 upd  up   vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15         $ inverter of up: small, a light extra load on up; its edges trail up's by about 60 ps at both ends of a pulse (tt)
XMiu2 upd  up   vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15           $ pull-up, 2x for the hole mobility
XMid1 dnd  dn   vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15         $ inverter of dn, equal to that of up
XMid2 dnd  dn   vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15           $ pull-up, equal to XMiu2
XMdu  out  upd  out  vssa sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15      $ up dummy: 15 um of the switch's 36 um keeps the filter's zero within 0.5 ps of the held one at every corner (18 um overshot by 2.6 ps); one device, as it carries no current
XMdd  out  dnd  out  vssa sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15      $ down dummy, equal to XMdu

* replica, 1/9 scale, switches on
XMpr   xp   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 m=1       $ one unit of the up source
XMspr  xp   vdda x    vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=1 $ one unit of XMsu1: same drop at 1/9 current
XMsnr  x    vdda xn   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=1 $ one unit of XMsd1
XMnr   xn   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 m=1        $ one unit of the down source
XRx    x    idle vssa sky130_fd_pr__res_xhigh_po_0p35 l=17.5          $ Rx about 100 kOhm: x's pole far above the loop's crossover; carries only the buffer offset / Rx (nA)

* replica amplifier
XMa1   a    x    ta   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1  $ input on x (non-inverting side); lvt keeps the tail in saturation at out = 0.9 V
XMa2   vbp  out  ta   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1  $ input on out
XMa3   a    a    vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=1        $ mirror load; its diode voltage sits near vbp
XMa4   vbp  a    vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=1        $ mirror load, output
XMa5   ta   ib   vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=1        $ tail 25 uA (half a unit), mirrored from ib
XCvbp  vbp  vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20                 $ 0.8 pF: with the sources' gates, the dominant pole of the replica loop

* idle buffer
XMb1   b    out  tb   vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1  $ PMOS input on out: the NMOS mirror's diode then sits near idle's voltage
XMb2   idle idle tb   vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1  $ input on idle (feedback)
XMb3   b    b    vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 m=1        $ mirror load: 2/1 puts the diode at about 0.9 V, equal to idle, so the offset is under 1 mV (4/1 gave -3.5 mV)
XMb4   idle b    vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 m=1        $ mirror load, output
XMb5   tb   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 m=1       $ tail: one up-source unit, 50 uA
XCidle idle vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22                 $ 1 pF: holds idle while a skewed pulse steers one source alone

* wire loads, estimated until drawn
Cw_out  out  vssa 5f
Cw_idle idle vssa 3f
Cw_tn   tn   vssa 3f
Cw_tp   tp   vssa 3f
Cw_vbp  vbp  vssa 3f
Cw_ib   ib   vssa 5f
Cw_upd  upd  vssa 2f
Cw_dnd  dnd  vssa 2f
.ends cp
