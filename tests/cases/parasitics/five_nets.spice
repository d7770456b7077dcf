* every net of the amplifier in pieces joined by wire resistors
.subckt tia10 in out ref vdd vss
Rw0 in in__a 20
Rw1 in__a in__b 30
Rw2 n1 n1__a 20
Rw3 out out__a 40
C0 in vss 1f
C1 in__a vss 2f
C2 in__b vdd 4f
C3 in__b n1__a 0.5f
C4 n1 vss 3f
C5 n2 vdd 6f
C6 out__a vss 5f
C7 ref vss 7f
C8 n1__a n2 0.25f
C9 n2 out 0.125f
C10 vdd vss 100f
.ends tia10
