* mc_logic: modulus control of the 32/33 divider, mc = qb1 + qb2 + qb3 + qb4 + mod, as in "CMOS Low
* Power, High Speed Dual-Modulus 32/33 Prescaler in sub-nanometer Technology" (IJSTE), section IV
* qb2 to qb4 settle a prescaler cycle before qb1 enters or leaves the state 1111, so qb1 alone has a
* two-gate path to mc and the four-high NOR is off the critical path

.subckt mc_logic qb1 qb2 qb3 qb4 mod mc vddd vssd
* fast input, q1n = not qb1
XP1 q1n qb1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ q1n starts the fall of mc: fast edge, 2:1
XN1 q1n qb1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 for equal edges

* slow inputs, y = nor(qb2, qb3, qb4, mod)
XP2 a1 mod vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static mod at the top of the stack
XP3 a2 qb4 a1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 4-high stack: y has a whole prescaler cycle to rise
XP4 a3 qb3 a2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
XP5 y qb2 a3 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
XN2 y mod vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: parallel pull-downs are strong enough
XN3 y qb4 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on qb4
XN4 y qb3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on qb3
XN5 y qb2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on qb2

* mc = nand(q1n, y), to the prescaler's header and M10
XP6 mc q1n vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mc rising (leaving /3) must beat the next sampling edge; mc drives the header gate
XP7 mc y vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slow input: smaller
XN6 mc q1n c1 vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mc falling (entering /3) must beat the header wake-up: 2-stack, fast input next to the output
XN7 c1 y vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2-stack partner

* wire loads, estimated until drawn
Cw1 q1n vssd 1f
Cw2 y vssd 1f
Cw3 mc vssd 3f $ runs to the prescaler
.ends mc_logic
