* prescaler23: TSPC divide by 2/3 with a PMOS header on DFF1, after "Design and Analysis of Ultra Low
* Power True Single Phase Clock CMOS 2/3 Prescaler" (IEEE TCAS-I, 2010), sections IV and VI
* drawn in layout/prescaler23.tcl, and the benches simulate its extraction, so no wire loads here
* there is no reset because from any state the cell enters its 2- or 3-cycle within two clocks

.subckt prescaler23 ck mc q qb vddd vssd

* DFF2, NOR-input TSPC, the speed path
* stage 1, s21 = nor(q, q1) while ck low
XP21 a21 q1 vddd vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ q1 rarely moves (only in /3): top of the stack; wide for the 3-high stack
XP22 b21 q a21 vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback input: s1 must rise within half a ck period at 4 GHz ss_hot
XP23 s21 ck b21 vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock next to the output node: least charge sharing
XN21 s21 q vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pull-down of the NOR; single device, modest size keeps q's load low
XN22 s21 q1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same for q1

* stage 2, precharge and evaluate
XP24 s22 ck vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ precharge in half a period; drives stage-3 gates only
XN23 s22 s21 c21 vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate path, 2-stack: sets clock-to-q
XN24 c21 ck vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clocked foot, same size as the stack partner

* stage 3, q = not s22
XP25 q s22 vddd vddd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ q drives NOR, inverter, div2 clock and wires: strong pull-up
XN25 q ck c22 vssd sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ clocked pull-down, 2-stack
XN26 c22 s22 vssd vssd sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 2-stack partner

* output inverter, also DFF1's data
XP27 qb q vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ qb clocks the first div2 and the last retiming flop, and feeds DFF1: ~7 um of gates
XN27 qb q vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2:1 for equal edges

* DFF1, TSPC on the header supply vh, off in divide by 2
XP1A vh mc vddd vddd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ header M1a: feeds all of DFF1; vh must recover within the wake-up that mc leaves it at 4.2 GHz ss_hot

* stage 1 without an input PMOS, s11 = not qb while ck low
XP11 s11 ck vh vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges s11 in half a period through the header
XN11 s11 qb vssd vssd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratioed: one NMOS overcomes header + clock PMOS in series

* stage 2, precharge and evaluate
XP12 s12 ck vh vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, drives stage 3 only
XN12 s12 s11 c11 vssd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, 2-stack
XN13 c11 ck vssd vssd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked foot

* stage 3, q1 = nor(s12, mc)
* unlike the paper's, M10 pulls q1 down through the clocked foot, so mc clears q1 only while ck is
* high. mc moves a delay D after a ck edge (qb, div2 stage 1, two gates), and D must lie between
* Tck/2 and 2 Tck less the header's wake-up, about 0.18 to 0.45 ns over 2.8 to 3.6 GHz.
XP13 q1 s12 vh vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ q1 drives two NOR gates in DFF2
XN14 q1 ck c12 vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ clocked pull-down, 2-stack
XN15 c12 s12 vssd vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2-stack partner
XN10 c12 mc vssd vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ M10 on the clocked foot: clears q1 only while ck is high (NOR(s12, mc)); same size as XN15

.ends prescaler23
