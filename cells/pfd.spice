* the reset pulse (0.27 to 0.53 ns over the corners) must outlast the pump's 0.1 ns change-over
* the down driver is 0.912 of the up driver because out is the up switch's source but the down
* switch's drain, and with equal drivers the up side wins by about 3.5 fC a cycle
* the inverters that drive the pump's dummy switches load up and dn and are part of that trim
.subckt pfd ref div en up upb dn dnb vddd vssd
Xfu ref  vddd rstb vssd vssd vddd vddd qu sky130_fd_sc_hd__dfrtp_1    $ up flop: smallest kit flop with async reset
Xfd div  vddd rstb vssd vssd vddd vddd qd sky130_fd_sc_hd__dfrtp_1    $ down flop: identical to the up flop
Xnb qu   qd   vssd vssd vddd vddd bothb sky130_fd_sc_hd__nand2_1      $ both high -> bothb low
Xrs bothb en  vssd vssd vddd vddd rstb  sky130_fd_sc_hd__and2_1       $ reset = both or not en; its two stages are the reset delay

* up driver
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

* down driver
XMda1 qdb  qd   vssd vssd sky130_fd_pr__nfet_01v8 w=0.91 l=0.15  $ as XMua1 x 0.912, on the 5 nm grid
XMda2 qdb  qd   vddd vddd sky130_fd_pr__pfet_01v8 w=1.825 l=0.15  $ as XMua2 x 0.912
XMdt1 dn   qdb  vddd vddd sky130_fd_pr__pfet_01v8 w=5.47 l=0.15  $ as XMut1 x 0.912
XMdt2 dn   dnb  vddd vddd sky130_fd_pr__pfet_01v8 w=5.47 l=0.15  $ as XMut2 x 0.912
XMdt3 dn   qdb  ndt  vssd sky130_fd_pr__nfet_01v8 w=3.65 l=0.15  $ as XMut3 x 0.912
XMdt4 ndt  dnb  vssd vssd sky130_fd_pr__nfet_01v8 w=3.65 l=0.15  $ as XMut4 x 0.912
XMdc1 dnb  qd   vddd vddd sky130_fd_pr__pfet_01v8 w=5.47 l=0.15  $ as XMuc1 x 0.912
XMdc2 dnb  dn   vddd vddd sky130_fd_pr__pfet_01v8 w=5.47 l=0.15  $ as XMuc2 x 0.912
XMdc3 dnb  qd   ndc  vssd sky130_fd_pr__nfet_01v8 w=3.65 l=0.15  $ as XMuc3 x 0.912
XMdc4 ndc  dn   vssd vssd sky130_fd_pr__nfet_01v8 w=3.65 l=0.15  $ as XMuc4 x 0.912

* wire loads, estimated until drawn
Cw_up  up   vssd 3f
Cw_upb upb  vssd 3f
Cw_dn  dn   vssd 3f
Cw_dnb dnb  vssd 3f
Cw_rst rstb vssd 2f
Cw_qu  qu   vssd 2f
Cw_qd  qd   vssd 2f
.ends pfd
