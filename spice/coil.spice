* Three-mode coil, lumped model

.subckt coil A1 A2 B1 B2 M

* Windings
* Every inductance is 2% above the first band plan, and the centre loop a
* further 2%, to centre the bands on the drawn core's wiring. Lc sets the
* expansion mode alone, because the centre loop carries no current in the
* even and odd modes.
.param lp = 2.066n
.param lc = 0.2244n
.param mps = 0.556n
.param mpc = 0.0255n

* Series losses for Q = 10 at 4 GHz
.param rp = {2*3.14159265*4e9*lp/10}
.param rc = {2*3.14159265*4e9*lc/10}

* primary A1-CTp-A2
L1 A1 a1r {lp}
R1 a1r ctp {rp}
L2 A2 a2r {lp}
R2 a2r ctp {rp}

* secondary B1-CTs-B2
L3 B1 b1r {lp}
R3 b1r cts {rp}
L4 B2 b2r {lp}
R4 b2r cts {rp}

* centre loop CTp-M-CTs
L5 ctp c5r {lc}
R5 c5r M {rc}
L6 cts c6r {lc}
R6 c6r M {rc}

* primary to secondary
* The first node of each inductor is its dotted end, so the primary half at
* A1 and the secondary half at B2 aid in even mode and oppose in odd mode.
K14 L1 L4 {mps/lp}
K23 L2 L3 {mps/lp}

* windings to centre loop
K15 L1 L5 {mpc/sqrt(lp*lc)}
K25 L2 L5 {mpc/sqrt(lp*lc)}
K36 L3 L6 {mpc/sqrt(lp*lc)}
K46 L4 L6 {mpc/sqrt(lp*lc)}
.ends coil
