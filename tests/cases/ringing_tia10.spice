* stand-in for tia10 in the kick test of the ac bench: a damped tank at out
* that rings at 4.4 MHz, alike in every state; out rises as current is drawn
* out of in, as the amplifier's does
.subckt tia10 in out ref vdd vss
Rin in vss 1k
Gdrive out vss in vss 1m
Ctank out vss 10p
Ltank out tap 124u
Rseries tap vss 100
Rloss out vss 9.4k
Rref ref vss 1k
.ends
