* divider: the 32/33 loop divider (level above the leaf cells; not a signoff cell).
*
* ck -> prescaler23 (TSPC 2/3, header on DFF1) -> four asynchronous div2 -> retime -> div, divb
* After "Design and Analysis of Ultra Low Power True Single Phase Clock CMOS 2/3 Prescaler"
* (IEEE TCAS-I, 2010), section VI-B, with the MC logic of "CMOS Low Power, High Speed
* Dual-Modulus 32/33 Prescaler in sub-nanometer Technology" (IJSTE), section IV:
*     MC = qb1 + qb2 + qb3 + qb4 + mod:  mod high -> 32, mod low -> 33.
* The first div2 is clocked by the prescaler's qb (q falling), so the 1111 state starts one VCO
* period after a prescaler output edge and MC has until the next-but-one q high to settle (see
* prescaler23.spice). The counter counts up (stage k+1 is clocked by qb_k, so it toggles when
* q_k falls), so the state 1111 that selects divide-by-3 is entered and left by stage 1 alone:
* MC then settles one stage-1 delay plus two gates after the prescaler edge, whatever the ripple of stages 2-4.
* Cascade retiming (design review DR-9): qb4 is retimed on qb1 (the second div2's clock), then on
* the prescaler output qb (the first div2's clock).
*
* Ports: ck    rail-to-rail divider drive from the VCO buffer (ckdiv)
*        mod   1 = divide by 32, 0 = divide by 33 (static)
*        div   output, rising edge = timing edge; high for 16 VCO periods of 32 or 33
*        divb  complement of div (BBPD pair)
*        vddd vssd
* Devices: 23 + 4 x 11 + 14 + 26 = 107 MOS.

.subckt divider ck mod div divb vddd vssd
Xpre ck mc pq pqb vddd vssd prescaler23
Xd1  pqb q1 qb1 vddd vssd div2
Xd2  qb1 q2 qb2 vddd vssd div2
Xd3  qb2 q3 qb3 vddd vssd div2
Xd4  qb3 q4 qb4 vddd vssd div2
Xmc  qb1 qb2 qb3 qb4 mod mc vddd vssd mc_logic
Xrt  qb4 qb1 pqb div divb vddd vssd retime

* wire loads between the cells, estimated until the divider is drawn
Cwpq  pq  vssd 1f
Cwpqb pqb vssd 3f $ to the first div2 and the retime cell
Cwqb1 qb1 vssd 2f $ to the next div2, mc_logic and the retime cell
Cwqb2 qb2 vssd 2f
Cwqb3 qb3 vssd 2f
Cwqb4 qb4 vssd 2f
.ends divider
