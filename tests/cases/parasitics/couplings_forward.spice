* every coupling of the five nets, each with its own value, the first net first
.subckt tia10 in out ref vdd vss
C0 in n1 1f
C1 in n2 2f
C2 in out 3f
C3 in ref 4f
C4 n1 n2 5f
C5 n1 out 6f
C6 n1 ref 7f
C7 n2 out 8f
C8 n2 ref 9f
C9 out ref 10f
.ends tia10
