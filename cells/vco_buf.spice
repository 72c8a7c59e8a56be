* vco_buf: tank to rail. Each tank side is AC-coupled into a self-biased inverter (biased at its own
* trip point through a feedback resistor), then a driver inverter of the same P/N ratio, so the
* trip points match and the duty cycle stays near 50 %. ckp/ckn (in phase with inp/inn) each drive
* 50 fF of the link; ckdiv is a separate rail-to-rail drive for the divider, taken from the p side's
* first stage (ckdiv in phase with inp), with a matching dummy on the n side: equal loads on both sides.
.subckt vco_buf inp inn ckp ckn ckdiv vdda vssa
* -- coupling and self-bias
XCcp inp xp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5             ; ~160 fF: ~6x the first stage's input, ~85 % of the swing passes
XCcn inn xn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5             ; as XCcp
XRfp yp xp vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.75         ; 10 kohm self-bias: 1.6 ns settling at start-up; with XCcp a 100 MHz high-pass, far below 3.2 GHz
XRfn yn xn vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.75         ; as XRfp
* -- first stage (self-biased inverters)
XM1pp yp xp vdda vdda sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78   ; P/N 2.2: equal rise and fall, trip point mid-swing
XM1pn yp xp vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; 3 um: drives stage 2 and the divider inverter (~35 fF) at 3.3 GHz
XM1np yn xn vdda vdda sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78   ; as XM1pp
XM1nn yn xn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; as XM1pn
* -- output drivers: ckp from yn (in phase with inp), ckn from yp
XM2pp ckp yn vdda vdda sky130_fd_pr__pfet_01v8 w=11.0 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58   ; same P/N as stage 1: same trip point, duty kept
XM2pn ckp yn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; 5 um: fanout ~3 into 50 fF + drain, rail to rail at 3.3 GHz
XM2np ckn yp vdda vdda sky130_fd_pr__pfet_01v8 w=11.0 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58   ; as XM2pp
XM2nn ckn yp vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; as XM2pn
* -- divider drive (from yn: in phase with inp) and its dummy (on yp)
XMdp ckdiv yn vdda vdda sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78   ; same P/N as stage 1
XMdn ckdiv yn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; 3 um: drives the prescaler's clock input (~15-20 fF) rail to rail
XMdmp dmy yp vdda vdda sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78   ; dummy of XMdp: equal load on yp
XMdmn dmy yp vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; dummy of XMdn
* -- estimated wire loads (block not drawn yet)
Cw_xp xp vssa 2f        ; estimate
Cw_xn xn vssa 2f        ; estimate
Cw_yp yp vssa 4f        ; estimate
Cw_yn yn vssa 4f        ; estimate
Cw_ckp ckp vssa 5f      ; estimate: output net to the block edge
Cw_ckn ckn vssa 5f      ; estimate
Cw_ckdiv ckdiv vssa 5f  ; estimate
Cw_dmy dmy vssa 20f     ; estimate: dummy output, loaded like ckdiv's wire and prescaler input
.ends vco_buf
