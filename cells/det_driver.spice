* ref and div each reach the pfd and the detector through one of these, with equal loads, because
* the kit flip-flops' clock-to-q grows with input slew and the arbiter's does not in the same way
.subckt det_driver in out vddd vssd
XMp1 mid in  vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the source (buffer or retiming output)
XMn1 mid in  vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp2 out mid vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ about 16 fF of flop clock, arbiter input and route
XMn2 out mid vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire loads, estimated until drawn
Cw_mid mid vssd 1f
Cw_out out vssd 10f   ; route to the pfd and the detector
.ends det_driver
