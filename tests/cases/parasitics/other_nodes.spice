* Rf's inner node between two rppd segments, and a floating piece beside it
.subckt tia10 in out ref vdd vss
X0 out rf_mid vss rppd l=13u w=0.5u
X1 rf_mid__a in vss rppd l=13u w=0.5u
Rw0 rf_mid rf_mid__a 30
Rfloat0 body 0 1e15
C0 in vss 10f
C1 n1 vss 1f
C2 n2 vss 1f
C3 out vss 1f
C4 ref vss 1f
C5 in rf_mid 0.5f
C6 out__x body 0.25f
C7 rf_mid vss 2f
C8 rf_mid__a vdd 1f
C9 body vss 4f
C10 body rf_mid__a 0.125f
.ends tia10
