* the couplings of couplings_forward.spice, the second net first and in pieces
.subckt tia10 in out ref vdd vss
Rw0 in in__a 20
Rw1 out out__a 20
C0 n1 in__a 1e-15
C1 n2 in 2e-15
C2 out__a in 3e-15
C3 ref in__a 4e-15
C4 n2 n1 5e-15
C5 out n1 6e-15
C6 ref n1 7e-15
C7 out__a n2 8e-15
C8 ref n2 9e-15
C9 ref out 10e-15
.ends tia10
