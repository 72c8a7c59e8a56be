* bbpd: bang-bang phase detector (korclk)
* StrongARM sense amplifier clocked by ref (rising edge), data div (+) / divb (-), NAND SR latch.
* early = 1 when div was already high at ref's rising edge (divider edge early); ref low precharges
* both outputs high, and through the latch NMOS (gates high) both internal nodes to vdda - Vth, so the latch holds early until the next rising edge of
* ref resolves. Dynamic: no static current.
* Matched dummy load: div also clocks the PFD's down flop (a dfrtp_1 CLK pin: nfet 0.42/0.15 and
* pfet 0.64/0.15), so divb carries an equal dummy gate load; the divider's two outputs then see equal
* loads and their edges stay aligned.
* Ports: ref div divb early vdda vssa. MOS count: 9 + 2 x 4 + 2 = 19.
.subckt bbpd ref div divb early vdda vssa
XMt   s    ref  vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1      $ tail switch: fast regeneration, about 0.1 ns to resolve
XMi1  p1   div  s    vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1      $ input on div
XMi2  n1   divb s    vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1      $ input on divb, equal to XMi1
XMl1  oa   ob   p1   vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1      $ latch NMOS: oa falls when div is high
XMl2  ob   oa   n1   vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1      $ latch NMOS
XMl3  oa   ob   vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1      $ latch PMOS
XMl4  ob   oa   vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1      $ latch PMOS
XMr1  oa   ref  vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1   $ precharge output
XMr2  ob   ref  vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1   $ precharge output
Xsa  oa   earlyb vssa vssa vdda vdda early  sky130_fd_sc_hd__nand2_1  $ SR latch: oa low sets early
Xsb  ob   early  vssa vssa vdda vdda earlyb sky130_fd_sc_hd__nand2_1  $ SR latch: ob low clears early
XMdn  vssa divb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1   $ dummy: the PFD flop's CLK NMOS on div
XMdp  vdda divb vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1   $ dummy: the PFD flop's CLK PMOS on div
Cw_oa oa vssa 2f    $ estimate
Cw_ob ob vssa 2f    $ estimate
Cw_e  early vssa 5f $ estimate: route to the logic
Cw_eb earlyb vssa 2f $ estimate: internal latch net
.ends bbpd
