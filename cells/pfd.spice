* pfd: tri-state phase-frequency detector of kit flip-flops with matched make-before-break drivers (korclk)
* up rises on ref, dn rises on div; when both are high, the NAND and the AND (two gate delays, the
* delay in the reset) clear both flops. The reset pulse (0.37 ns at up at tt, 0.27-0.53 ns over the
* corners) is longer than the pump's change-over (about 0.1 ns), so there is no dead zone. en low
* holds both flops reset: up = dn = 0.
* up high = ref leads div (VCO slow): the pump sources into vctl.
* Drivers: the pump steers both currents with equal NMOS switch pairs (out-switch gate active high,
* idle-switch gate its complement), so both halves take the same driver: an inverter and a
* cross-coupled NAND pair per flop,
*   t = nand(qb, c) (up, dn: out-switch gates),  c = nand(q, t) (upb, dnb: idle-switch gates).
* On q rising t rises first and c falls only once t is high; on q falling c rises first and t falls
* only once c is high: both gates of a pair are high while it changes over (make before break), and
* each source's node is never left floating.
* Trim: with equal drivers the up side still won by 2.5 fC a cycle (4.9 ps): the up switch has out
* as its source and the down switch has out as its drain, so their channel charges split unequally.
* The down driver is 0.93 of the up driver (every width), which loads the down flop's Q a little
* less and moves the down window earlier: zero-charge skew -0.01 ps at tt (the PFD and pump bench).
* Ports: ref div en up upb dn dnb vddd vssd. MOS count: 2 x 28 + 4 + 6 + 2 x 10 = 86.
.subckt pfd ref div en up upb dn dnb vddd vssd
Xfu ref  vddd rstb vssd vssd vddd vddd qu sky130_fd_sc_hd__dfrtp_1    $ up flop: smallest kit flop with async reset
Xfd div  vddd rstb vssd vssd vddd vddd qd sky130_fd_sc_hd__dfrtp_1    $ down flop: identical to the up flop
Xnb qu   qd   vssd vssd vddd vddd bothb sky130_fd_sc_hd__nand2_1      $ both high -> bothb low
Xrs bothb en  vssd vssd vddd vddd rstb  sky130_fd_sc_hd__and2_1       $ reset = both or not en; its two stages are the reset delay
* ---- up driver: qu -> up (t), upb (c) ----
XMua1 qub  qu   vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15     $ qb inverter: small, a light load on the x1 flop output
XMua2 qub  qu   vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15     $ qb inverter pull-up, 2x for the hole mobility
XMut1 up   qub  vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15     $ up = nand(qub, upb): pull-up drives the 9 x 4 um switch gate (about 70 fF) high in about 60 ps
XMut2 up   upb  vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15     $ pull-up from the cross-coupled input, equal to XMut1
XMut3 up   qub  nut  vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15     $ series pull-down: falls only once upb is high
XMut4 nut  upb  vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15     $ series pull-down, equal to XMut3
XMuc1 upb  qu   vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15     $ upb = nand(qu, up): equal to the up NAND
XMuc2 upb  up   vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15     $ pull-up from the cross-coupled input
XMuc3 upb  qu   nuc  vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15     $ series pull-down: falls only once up is high
XMuc4 nuc  up   vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15     $ series pull-down
* ---- down driver: qd -> dn (t), dnb (c); the up driver x 0.93 (trim, see above) ----
XMda1 qdb  qd   vssd vssd sky130_fd_pr__nfet_01v8 w=0.93 l=0.15 $ as XMua1 x 0.93 (trim)
XMda2 qdb  qd   vddd vddd sky130_fd_pr__pfet_01v8 w=1.86 l=0.15  $ as XMua2 x 0.93 (trim)
XMdt1 dn   qdb  vddd vddd sky130_fd_pr__pfet_01v8 w=5.58 l=0.15  $ as XMut1 x 0.93 (trim)
XMdt2 dn   dnb  vddd vddd sky130_fd_pr__pfet_01v8 w=5.58 l=0.15  $ as XMut2 x 0.93 (trim)
XMdt3 dn   qdb  ndt  vssd sky130_fd_pr__nfet_01v8 w=3.72 l=0.15  $ as XMut3 x 0.93 (trim)
XMdt4 ndt  dnb  vssd vssd sky130_fd_pr__nfet_01v8 w=3.72 l=0.15  $ as XMut4 x 0.93 (trim)
XMdc1 dnb  qd   vddd vddd sky130_fd_pr__pfet_01v8 w=5.58 l=0.15  $ as XMuc1 x 0.93 (trim)
XMdc2 dnb  dn   vddd vddd sky130_fd_pr__pfet_01v8 w=5.58 l=0.15  $ as XMuc2 x 0.93 (trim)
XMdc3 dnb  qd   ndc  vssd sky130_fd_pr__nfet_01v8 w=3.72 l=0.15  $ as XMuc3 x 0.93 (trim)
XMdc4 ndc  dn   vssd vssd sky130_fd_pr__nfet_01v8 w=3.72 l=0.15  $ as XMuc4 x 0.93 (trim)
* ---- estimated wire loads (block not drawn yet) ----
Cw_up  up   vssd 3f   $ estimate: route to the pump
Cw_upb upb  vssd 3f   $ estimate
Cw_dn  dn   vssd 3f   $ estimate: route to the pump
Cw_dnb dnb  vssd 3f   $ estimate
Cw_rst rstb vssd 2f   $ estimate
Cw_qu  qu   vssd 2f   $ estimate
Cw_qd  qd   vssd 2f   $ estimate
.ends pfd
