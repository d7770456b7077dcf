* a coupling of negative value
.subckt tia10 in out ref vdd vss
C0 in vss 1f
C1 n1 vss 1f
C2 n2 vss 1f
C3 out vss 1f
C4 ref vss 1f
C9 n2 out -0.125f
.ends tia10
