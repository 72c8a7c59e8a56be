* coil: pi model of the tank inductor, the one leaf cell of ideal elements because a coil stays
* outside any drawn cell
* with the shunt branches, Z(p,n) at 3.2 GHz gives 1.01 nH, Q 11.0 and a differential parallel loss of 230 ohm
.subckt coil p n vssa
L1 p mid 1.0n       ; series inductance: 1 nH differential, resonates 2.47 pF diff at 3.2 GHz
R1 mid n 1.8        ; series metal loss: wL/R = 20.1/1.8 = 11.2 at 3.2 GHz
C1 p s1 50f         ; turn-to-substrate capacitance, half of the winding's on each end
R2 s1 vssa 30       ; substrate loss under the winding (sets the shunt-branch Q)
C2 n s2 50f         ; as C1, n end
R3 s2 vssa 30       ; as R2
.ends coil
