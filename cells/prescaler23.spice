* prescaler23: TSPC divide-by-2/3 prescaler with a PMOS header on DFF1 driven by MC.
*
* After "Design and Analysis of Ultra Low Power True Single Phase Clock CMOS 2/3 Prescaler"
* (IEEE TCAS-I, 2010), section IV (Design-I: the NOR of DFF1 embedded as one NMOS on its output
* node, the NOR of DFF2 embedded in its first stage) and section VI (Design-II: the PMOS header
* M1a, gate MC, cuts DFF1 off the supply in divide-by-2; DFF1's first stage has no input PMOS).
*
*   DFF2: q(n+1)   = NOR(q, q1)(n)           (TSPC, NOR in stage 1; q is its stage-3 node)
*   DFF1: q1(n+1)  = q(n) AND NOT mc(n)      (TSPC on qb; NOR(s12, mc) in its output stage)
*   mc high: q1 = 0, q toggles: divide by 2.   mc low: (q,q1) = 10 -> 01 -> 00: divide by 3.
*   From any state the cell reaches the 2- or 3-cycle in at most two clocks (no reset needed).
*
* Change from the paper: M10 (gate mc) pulls q1 down through the clocked foot of DFF1's third
* stage (in parallel with the s12 device), not straight to ground, so mc clears q1 only while ck
* is high. A falling mc must then reach DFF1 before the ck edge that samples q high (plus the
* header's wake-up), and a rising mc must come later than half a ck period after the edge that
* started the divide-by-3 cycle (so it cannot clear q1 = 1 before DFF2 has used it) and before
* the next edge that samples q high. The divider clocks its first div2 on qb (q falling), so mc
* moves a delay D (qb, div2 stage 1, two gates) after a ck edge, and D must lie in
* (Tck/2, 2 Tck - wake-up), about (0.18, 0.45) ns over 2.8-3.6 GHz.
* Ports: ck   rail-to-rail clock (ckdiv from the VCO buffer), rising edge active
*        mc   modulus control: high = divide by 2, low = divide by 3
*        q    output (DFF2 stage-3 node; clocks the first div2 on its rising edge)
*        qb   its complement (static inverter; also DFF1's data input)
*        vddd vssd  digital supply
* Devices: 23 MOS. L = 0.15 um (minimum) everywhere: speed. Diffusion geometry: one finger,
* 0.29 um drain/source length (ad = 0.29 w, pd = 2 w + 0.58).
* Drawn in layout/prescaler23.tcl: the benches simulate its extraction, so this file carries no wire loads.

.subckt prescaler23 ck mc q qb vddd vssd

* ---- DFF2: NOR-input TSPC (the divide-by-2 loop, the speed path) ----
* stage 1, precharge-type NOR: s1 = NOR(q, q1) while ck low (three PMOS in series: wide)
XP21 a21 q1 vddd vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ q1 rarely moves (only in /3): top of the stack; wide for the 3-high stack
XP22 b21 q a21 vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback input: s1 must rise within half a ck period at 4 GHz ss_hot
XP23 s21 ck b21 vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock next to the output node: least charge sharing
XN21 s21 q vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pull-down of the NOR; single device, modest size keeps q's load low
XN22 s21 q1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same for q1
* stage 2: precharged high while ck low, evaluates s2 = NOT s21 while ck high
XP24 s22 ck vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ precharge in half a period; drives stage-3 gates only
XN23 s22 s21 c21 vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate path, 2-stack: sets clock-to-q
XN24 c21 ck vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clocked foot, same size as the stack partner
* stage 3: q = NOT s22 while ck high, held while ck low
XP25 q s22 vddd vddd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ q drives NOR, inverter, div2 clock and wires: strong pull-up
XN25 q ck c22 vssd sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ clocked pull-down, 2-stack
XN26 c22 s22 vssd vssd sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 2-stack partner
* output inverter: qb = NOT q (static; DFF1 data and the complementary output)
XP27 qb q vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ qb clocks the first div2 and the last retiming flop, and feeds DFF1: ~7 um of gates
XN27 qb q vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2:1 for equal edges

* ---- DFF1: TSPC on the header supply vh (off in divide-by-2) ----
XP1A vh mc vddd vddd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ header M1a: feeds all of DFF1; vh must recover within the wake-up that mc leaves it at 4.2 GHz ss_hot
* stage 1 (E-TSPC-like, input PMOS removed as in Design-II): s11 = NOT qb while ck low
XP11 s11 ck vh vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges s11 in half a period through the header
XN11 s11 qb vssd vssd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratioed: one NMOS overcomes header + clock PMOS in series
* stage 2
XP12 s12 ck vh vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, drives stage 3 only
XN12 s12 s11 c11 vssd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, 2-stack
XN13 c11 ck vssd vssd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked foot
* stage 3: q1 = NOT s12 while ck high; M10 clears q1 while mc is high (the embedded NOR)
XP13 q1 s12 vh vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ q1 drives two NOR gates in DFF2
XN14 q1 ck c12 vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ clocked pull-down, 2-stack
XN15 c12 s12 vssd vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2-stack partner
XN10 c12 mc vssd vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ M10 on the clocked foot: clears q1 only while ck is high (NOR(s12, mc)); same size as XN15

.ends prescaler23
