* divider: the 32/33 loop divider, after "Design and Analysis of Ultra Low Power True Single Phase
* Clock CMOS 2/3 Prescaler" (IEEE TCAS-I, 2010), section VI-B, with the modulus control of "CMOS Low
* Power, High Speed Dual-Modulus 32/33 Prescaler in sub-nanometer Technology" (IJSTE), section IV
* not a signoff cell: decks include it after the leaf cells

.subckt divider ck mod div divb vddd vssd
Xpre ck mc pq pqb vddd vssd prescaler23

* ripple counter
* the first stage is clocked on the prescaler's qb, so the state 1111 starts one VCO period after a
* prescaler edge and mc has until the next-but-one q high to settle
Xd1  pqb q1 qb1 vddd vssd div2
Xd2  qb1 q2 qb2 vddd vssd div2
Xd3  qb2 q3 qb3 vddd vssd div2
Xd4  qb3 q4 qb4 vddd vssd div2

* the count runs up, so 1111 is entered and left by stage 1 alone and mc settles one stage-1 delay
* plus two gates after the prescaler edge, whatever the ripple of stages 2 to 4
Xmc  qb1 qb2 qb3 qb4 mod mc vddd vssd mc_logic

* qb4 retimed on qb1, then on the prescaler's qb
Xrt  qb4 qb1 pqb div divb vddd vssd retime

* wire loads between the cells, estimated until the divider is drawn
Cwpq  pq  vssd 1f
Cwpqb pqb vssd 3f $ to the first div2 and the retime cell
Cwqb1 qb1 vssd 2f $ to the next div2, mc_logic and the retime cell
Cwqb2 qb2 vssd 2f
Cwqb3 qb3 vssd 2f
Cwqb4 qb4 vssd 2f
.ends divider
