* div2: TSPC toggle flop with the stage-3 node fed back as data, after "Design and Analysis of
* Ultra Low Power True Single Phase Clock CMOS 2/3 Prescaler" (IEEE TCAS-I, 2010), section VI-B
* drawn in layout/div2.tcl, and the benches simulate its extraction, so no wire loads here

.subckt div2 ck q qb vddd vssd
* stage 1, s1 = not qb while ck low
XP1 a1 qb vddd vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2-stack pull-up; s1 must rise within half a period at 2 GHz ss_hot
XP2 s1 ck a1 vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock next to the output node
XN1 s1 qb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: s1 may fall at any time, the light load on qb matters more

* stage 2, precharge and evaluate
XP3 s2 ck vddd vddd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ precharge in half a period
XN2 s2 s1 c1 vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ evaluate, 2-stack: sets clock-to-q
XN3 c1 ck vssd vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ clocked foot

* stage 3, qb = not s2
XP4 qb s2 vddd vddd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ qb drives the next stage's clock (3 gates), MC logic, inverter
XN4 qb ck c2 vssd sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ clocked pull-down, 2-stack
XN5 c2 s2 vssd vssd sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 2-stack partner

* static output
XP6 q qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the port and a few fF of wire
XN6 q qb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2:1 for equal edges

.ends div2
