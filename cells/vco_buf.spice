* each side is ac-coupled into an inverter biased at its own trip point, so the duty cycle follows the
* driver's rise and fall. At ss, 1.71 V, -40 C that trip point sits 0.12 V below mid-supply, and a first
* stage of a third of this width did not reach the rails there and gave 45 % on ckp
.subckt vco_buf inp inn ckp ckn ckdiv vdda vssa

* coupling and self-bias
XCcp inp xp sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7           ; 470 fF: six times the first stage's input, 85 % of the swing passes
XCcn inn xn sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
XRfp yp xp vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.75         ; 10 kohm: 5 ns settling at start-up, 34 MHz high-pass with the coupling
XRfn yn xn vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.75

* first stage
XM1pp yp xp vdda vdda sky130_fd_pr__pfet_01v8 w=19.8 l=0.15 ad=5.742 as=5.742 pd=40.18 ps=40.18   ; P/N 2.2: trip point mid-swing
XM1pn yp xp vssa vssa sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58   ; near rail to rail into stage 2 and the divider inverter at ss, 1.71 V, -40 C
XM1np yn xn vdda vdda sky130_fd_pr__pfet_01v8 w=19.8 l=0.15 ad=5.742 as=5.742 pd=40.18 ps=40.18
XM1nn yn xn vssa vssa sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* output drivers
XM2pp ckp yn vdda vdda sky130_fd_pr__pfet_01v8 w=15.75 l=0.15 ad=4.567 as=4.567 pd=32.08 ps=32.08   ; P/N 2.1: ckp 50.9 % at ss_hot, 51.5 % at ff_cold and 49.6 % at ss, 1.71 V, -40 C
XM2pn ckp yn vssa vssa sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58   ; rail to rail into 50 fF at 3.3 GHz, also at ss, 1.71 V, -40 C
XM2np ckn yp vdda vdda sky130_fd_pr__pfet_01v8 w=15.75 l=0.15 ad=4.567 as=4.567 pd=32.08 ps=32.08
XM2nn ckn yp vssa vssa sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58

* divider drive and its dummy, for equal loads on yp and yn
XMdp ckdiv yn vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58   ; P/N 1.67: ckdiv 50.5 % at ff_cold, where 1.8 gave 52.35 %
XMdn ckdiv yn vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58   ; the prescaler's clock input, 15 to 20 fF: edges as fast for their load as ckp's, so the duty follows ckp's
XMdmp dmy yp vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMdmn dmy yp vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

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
