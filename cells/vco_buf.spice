* vco_buf: tank to rail. Each tank side is AC-coupled into a self-biased inverter (biased at its own
* trip point through a feedback resistor), then a driver inverter of the same P/N ratio, so the
* trip points match and the duty cycle stays near 50 %. Weak cross-coupled inverters tie the two
* first-stage outputs in antiphase. ckp/ckn (in phase with inp/inn) each drive 50 fF of the link;
* ckdiv is a separate rail-to-rail drive for the divider, taken from the p side's first stage, with
* a matching dummy on the n side so that the tank sides see equal loads.
.subckt vco_buf inp inn ckp ckn ckdiv vdda vssa
* -- coupling and self-bias
XCcp inp xp sky130_fd_pr__cap_mim_m3_1 w=7 l=7             ; ~110 fF: >10x the first stage's input, so ~90 % of the swing passes
XCcn inn xn sky130_fd_pr__cap_mim_m3_1 w=7 l=7             ; as XCcp
XRfp yp xp vssa sky130_fd_pr__res_xhigh_po_0p35 l=8.75     ; 50 kohm self-bias: with Ccp a 30 MHz high-pass, far below 3.2 GHz
XRfn yn xn vssa sky130_fd_pr__res_xhigh_po_0p35 l=8.75     ; as XRfp
* -- first stage (self-biased inverters)
XM1pp yp xp vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; P/N 2.5: balanced edges; small input (~8 fF) on the tank
XM1pn yp xp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; first-stage N
XM1np yn xn vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XM1pp
XM1nn yn xn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; as XM1pn
* -- weak antiphase latch between the first-stage outputs
XMxpp yn yp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; 0.4 x stage 1: pulls yp/yn into antiphase without stalling them
XMxpn yn yp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; latch N
XMxnp yp yn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; latch P
XMxnn yp yn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; latch N
* -- output drivers: ckp from yn (in phase with inp), ckn from yp
XM2pp ckp yn vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  ; fanout ~4 into 50 fF + its drain
XM2pn ckp yn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; P/N 2.5 as stage 1
XM2np ckn yp vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  ; as XM2pp
XM2nn ckn yp vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; as XM2pn
* -- divider drive (from yp) and its dummy (on yn)
XMdp ckdiv yp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58     ; drives the prescaler's clock input (~15-20 fF)
XMdn ckdiv yp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; P/N 2.5
XMdmp dmy yn vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58      ; dummy of XMdp: equal load on yn
XMdmn dmy yn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; dummy of XMdn
* -- estimated wire loads (block not drawn yet)
Cw_xp xp vssa 2f        ; estimate
Cw_xn xn vssa 2f        ; estimate
Cw_yp yp vssa 3f        ; estimate
Cw_yn yn vssa 3f        ; estimate
Cw_ckp ckp vssa 5f      ; estimate: output net to the block edge
Cw_ckn ckn vssa 5f      ; estimate
Cw_ckdiv ckdiv vssa 5f  ; estimate
Cw_dmy dmy vssa 15f     ; estimate: dummy output loaded like ckdiv's wire and prescaler input
.ends vco_buf
