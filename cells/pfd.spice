* pfd: tri-state phase-frequency detector of kit flip-flops (korclk)
* up rises on ref, dn rises on div; when both are high, the NAND and the AND (two gate delays, the
* delay in the reset) clear both flops. The reset pulse (clock-to-Q + NAND + AND + reset-to-Q) is
* about 0.25 ns, longer than the pump's switch turn-on, so there is no dead zone. en low holds both
* flops reset: up = dn = 0.
* up high = ref leads div (VCO slow): the pump sources into vctl (upb low turns its PMOS switch on).
* Switch order (make before break into out, break before make out of out): the pump's out-switch
* gates (upb active low, dn active high) must lead its idle-switch gates (up, dnb) on both edges, so a
* source's drain node is never left floating while it is being steered towards out (the charge it
* stores then would go to out and add a large systematic skew). So upb = inv(Q_up), up = inv(upb);
* dn = Q of the down flop, dnb = inv(dn).
* Ports: ref div en up upb dn dnb vddd vssd. MOS count: 2 x 28 + 4 + 6 + 4 + 2 x 2 = 74.
.subckt pfd ref div en up upb dn dnb vddd vssd
Xfu ref  vddd rstb vssd vssd vddd vddd qu sky130_fd_sc_hd__dfrtp_1    $ up flop: smallest kit flop with async reset
Xfd div  vddd rstb vssd vssd vddd vddd dn sky130_fd_sc_hd__dfrtp_1    $ down flop: identical to the up flop
Xnb qu   dn   vssd vssd vddd vddd bothb sky130_fd_sc_hd__nand2_1      $ both high -> bothb low
Xrs bothb en  vssd vssd vddd vddd rstb  sky130_fd_sc_hd__and2_1       $ reset = both or not en; its two stages are the reset delay
Xiu qu   vssd vssd vddd vddd upb sky130_fd_sc_hd__inv_2               $ upb: PMOS out-switch gate, leads up; x2 drive for the large PMOS switch gate (sharp edges keep its window equal to dn's)
Xiv upb  vssd vssd vddd vddd up  sky130_fd_sc_hd__inv_1               $ up: PMOS idle-switch gate, one gate after upb
Xid dn   vssd vssd vddd vddd dnb sky130_fd_sc_hd__inv_1               $ dnb: NMOS idle-switch gate, one gate after dn
Cw_up  up   vssd 3f   $ estimate: route to the pump
Cw_upb upb  vssd 3f   $ estimate
Cw_dn  dn   vssd 3f   $ estimate: route to the pump
Cw_dnb dnb  vssd 3f   $ estimate
Cw_rst rstb vssd 2f   $ estimate
Cw_qu  qu   vssd 2f   $ estimate
.ends pfd
