* each side is ac-coupled into an inverter biased at its own trip point, so the duty cycle follows the
* driver's rise and fall, which the wider output pmos balances at ss_hot
.subckt vco_buf inp inn ckp ckn ckdiv vdda vssa

* coupling and self-bias
XCcp inp xp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5             ; 160 fF: six times the first stage's input, 85 % of the swing passes
XCcn inn xn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XRfp yp xp vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.75         ; 10 kohm: 1.6 ns settling at start-up, 100 MHz high-pass with the coupling
XRfn yn xn vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.75

* first stage
XM1pp yp xp vdda vdda sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78   ; P/N 2.2: trip point mid-swing
XM1pn yp xp vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; drives stage 2 and the divider inverter, about 35 fF, at 3.3 GHz
XM1np yn xn vdda vdda sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
XM1nn yn xn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output drivers
XM2pp ckp yn vdda vdda sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; P/N 2.4: duty 47.8 % at ss_hot with 2.2 and 52.9 % with 2.6
XM2pn ckp yn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; fanout 3 into 50 fF and the drain, rail to rail at 3.3 GHz
XM2np ckn yp vdda vdda sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2nn ckn yp vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* divider drive and its dummy, for equal loads on yp and yn
XMdp ckdiv yn vdda vdda sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
XMdn ckdiv yn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; drives the prescaler's clock input, 15 to 20 fF, rail to rail
XMdmp dmy yp vdda vdda sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
XMdmn dmy yp vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire loads, estimated until drawn
Cw_xp xp vssa 2f
Cw_xn xn vssa 2f
Cw_yp yp vssa 4f
Cw_yn yn vssa 4f
Cw_ckp ckp vssa 5f
Cw_ckn ckn vssa 5f
Cw_ckdiv ckdiv vssa 5f
Cw_dmy dmy vssa 20f      ; the dummy output carries the ckdiv wire and prescaler input
.ends vco_buf
