* retime: two-stage retiming of the divider output
* the last div2 switches after the whole ripple, a whole number of VCO periods somewhere in 2.8 to
* 3.6 GHz, so a single flop on the prescaler clock would sample it in its setup window

.subckt retime d ck1 ck2 div divb vddd vssd
* R1, TSPC flop on ck1 (qb1), r1 = not d
* d changes three stage delays after the ck1 edge that launched it and has two prescaler cycles to
* settle, so the sizes are near minimum
XP11 a11 d vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack pull-up, slow clock: near minimum
XP12 s11 ck1 a11 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clock next to the output node
XN11 s11 d vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XP13 s12 ck1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ precharge
XN12 s12 s11 c11 vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ evaluate, 2-stack
XN13 c11 ck1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clocked foot
XP14 r1 s12 vddd vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ r1 drives R2's stage 1
XN14 r1 ck1 c12 vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clocked pull-down, 2-stack
XN15 c12 s12 vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 2-stack partner

* R2, TSPC flop on ck2 (the prescaler's qb, up to 1.8 GHz), r2 = d
* r1 moves one div2 stage 1 plus a clock-to-q after a ck2 edge, within one prescaler cycle. R1 on qb2
* instead left R2 13 ps short of setup at 3.6 GHz, ss_hot.
XP21 a21 r1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2-stack pull-up: s21 within half a prescaler period
XP22 s21 ck2 a21 vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock next to the output node
XN21 s21 r1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XP23 s22 ck2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ precharge
XN22 s22 s21 c21 vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ evaluate, 2-stack: sets the timing edge's delay
XN23 c21 ck2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ clocked foot
XP24 r2 s22 vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ rising r2 = rising div: fast edge
XN24 r2 ck2 c22 vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ clocked pull-down, 2-stack
XN25 c22 s22 vssd vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2-stack partner

* output pair
* divb passes an always-on transmission gate in place of div's first inverter, so the pair crosses
* near mid-supply for the detector
XP31 x r2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ first inverter: small load on r2
XN31 x r2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2:1
XN32 z vddd r2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always-on gate: delay of the first inverter of div
XP32 z vssd r2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ its PMOS half, same size as XP31
XP33 div x vddd vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives PFD clock pin, BBPD input and ~20 fF of wire
XN33 div x vssd vssd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1
XP34 divb z vddd vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XP33: matched pair
XN34 divb z vssd vssd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XN33

* wire loads, estimated until drawn
Cw1 s11 vssd 1f
Cw2 s12 vssd 1f
Cw3 r1 vssd 2f
Cw4 s21 vssd 1f
Cw5 s22 vssd 1f
Cw6 r2 vssd 2f
Cw7 x vssd 1f
Cw8 z vssd 1f
.ends retime
