* stand-in for tia10 in tests of the ac bench: a tank at out whose loss
* conductance follows the photocurrent through v(in) across Rin, one value for
* the dark state and one for each lit state; a negative loss makes it grow
.subckt tia10 in out ref vdd vss
Rin in vss 1k
Gdrive vss out in vss 1m
Ctank out vss 1p
Ltank out tap 63.3u
Rseries tap vss 100
Bloss out vss I = v(out) * (
+ v(in) < -1.75m ? G_drawn_2u0 : v(in) < -1.25m ? G_drawn_1u5 :
+ v(in) < -0.75m ? G_drawn_1u0 : v(in) < -0.25m ? G_drawn_0u5 :
+ v(in) > 1.75m ? G_pushed_2u0 : v(in) > 1.25m ? G_pushed_1u5 :
+ v(in) > 0.75m ? G_pushed_1u0 : v(in) > 0.25m ? G_pushed_0u5 : G_dark)
Rref ref vss 1k
.ends
