* retime: cascade retiming of the divider output (design review DR-9).
*
* The last divide-by-2 stage switches after the whole ripple (prescaler + four stages), a delay that
* spans a whole number of VCO periods somewhere in 2.8-3.6 GHz; one flop on the prescaler clock
* would sample it in its setup window. So the output is retimed twice:
*   R1, clocked by ck1 = the clock of the second div2 (qb1): d changes three stage delays after
*       the ck1 edge that launched it, and has two prescaler cycles (>= 4 VCO periods) to settle;
*   R2, clocked by ck2 = the prescaler output qb (the first div2's clock): R1's output changes
*       (div2 stage 1 + R1 clock-to-q) after a ck2 edge, inside one prescaler cycle (>= 2 VCO
*       periods). Clocking R1 on qb2 instead left R2 13 ps short of setup at 3.6 GHz ss_hot.
* Each flop is a positive-edge TSPC flop (output = NOT data), so div follows d, one R2 clock-to-q
* after a prescaler edge: the timing edge is the rising edge of div.
* The complement divb comes through an always-on transmission gate and one inverter, matching the
* two inverters of div, so that div and divb cross near mid-supply (the BBPD takes them as a pair).
*
* Ports: d     data: qb4, the stage-3 node of the last div2
*        ck1   first retiming clock: qb1 (the clock of the second div2)
*        ck2   second retiming clock: qb of the prescaler (the clock of the first div2)
*        div   retimed output, rising edge = timing edge (PFD, BBPD)
*        divb  its complement
*        vddd vssd  digital supply
* Devices: 26 MOS, L = 0.15 um. Diffusion geometry: one finger, ad = 0.29 w, pd = 2 w + 0.58.
* Wire loads: estimates until drawn; div/divb leave to the PFD and BBPD (their loads are theirs).

.subckt retime d ck1 ck2 div divb vddd vssd
* ---- R1: TSPC flop on ck1, r1 = NOT d (clock period 2 prescaler cycles: near-minimum sizes) ----
XP11 a11 d vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack pull-up, slow clock: near minimum
XP12 s11 ck1 a11 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clock next to the output node
XN11 s11 d vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XP13 s12 ck1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ precharge
XN12 s12 s11 c11 vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ evaluate, 2-stack
XN13 c11 ck1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clocked foot
XP14 r1 s12 vddd vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ r1 drives R2's stage 1
XN14 r1 ck1 c12 vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clocked pull-down, 2-stack
XN15 c12 s12 vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 2-stack partner
* ---- R2: TSPC flop on ck2 (prescaler rate, up to 1.8 GHz), r2 = NOT r1 = d ----
XP21 a21 r1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2-stack pull-up: s21 within half a prescaler period
XP22 s21 ck2 a21 vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock next to the output node
XN21 s21 r1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XP23 s22 ck2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ precharge
XN22 s22 s21 c21 vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ evaluate, 2-stack: sets the timing edge's delay
XN23 c21 ck2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ clocked foot
XP24 r2 s22 vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ rising r2 = rising div: fast edge
XN24 r2 ck2 c22 vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ clocked pull-down, 2-stack
XN25 c22 s22 vssd vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2-stack partner
* ---- output pair: div = two inverters, divb = transmission gate + one inverter ----
XP31 x r2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ first inverter: small load on r2
XN31 x r2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2:1
XN32 z vddd r2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always-on gate: delay of the first inverter of div
XP32 z vssd r2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ its PMOS half, same size as XP31
XP33 div x vddd vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives PFD clock pin, BBPD input and ~20 fF of wire
XN33 div x vssd vssd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1
XP34 divb z vddd vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XP33: matched pair
XN34 divb z vssd vssd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XN33

* estimated wire loads (not drawn yet)
Cw1 s11 vssd 1f $ estimate: local node
Cw2 s12 vssd 1f $ estimate: local node
Cw3 r1 vssd 2f $ estimate
Cw4 s21 vssd 1f $ estimate: local node
Cw5 s22 vssd 1f $ estimate: local node
Cw6 r2 vssd 2f $ estimate
Cw7 x vssd 1f $ estimate: local node
Cw8 z vssd 1f $ estimate: local node
.ends retime
