* a capacitor with one node and no value
.subckt tia10 in out ref vdd vss
C0 in vss 1f
C1 n1 vss 1f
C2 n2 vss 1f
C3 out 1f
C4 ref vss 1f
.ends tia10
