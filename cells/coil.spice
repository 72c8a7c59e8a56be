* coil: pi model of the tank inductor, about 1 nH differential, Q about 11 at 3.2 GHz.
* The only leaf cell with ideal elements: a coil stays a pi model outside any drawn cell.
* Q check: Z(p,n) at 3.2 GHz with the shunt branches gives L_eff 1.01 nH, Q 11.0,
* equivalent parallel loss 230 ohm differential.
.subckt coil p n vssa
L1 p mid 1.0n       ; series inductance: 1 nH differential, resonates 2.47 pF diff at 3.2 GHz
R1 mid n 1.8        ; series metal loss: wL/R = 20.1/1.8 = 11.2 at 3.2 GHz
C1 p s1 50f         ; turn-to-substrate capacitance, half of the winding's on each end
R2 s1 vssa 30       ; substrate loss under the winding (sets the shunt-branch Q)
C2 n s2 50f         ; as C1, n end
R3 s2 vssa 30       ; as R2
.ends coil
