* stand-in for tia10 in tests of the ac bench: a tank at out whose loss is
* GDARK in the dark and GLIT under photocurrent; a negative loss makes it grow
.subckt tia10 in out ref vdd vss
Rin in vss 1k
Gdrive vss out in vss 1m
Ctank out vss 1p
Ltank out tap 63.3u
Rseries tap vss 100
Bloss out vss I = v(out) * (v(in) < -5e-4 ? GLIT : GDARK)
Rref ref vss 1k
.ends
