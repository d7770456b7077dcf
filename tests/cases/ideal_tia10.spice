* stand-in for tia10 whose figures have closed forms: a noiseless amplifier of
* gain 1e4 with Rf = 100 kOhm, 1 mA drawn from vdd, ref 10 mV below out;
* Vring is outside the loop, so a test can add ringing to out
.subckt tia10 in out ref vdd vss
Vbias bias vss 0.5
Eamp loop vss bias in 1e4
Rf in loop 100k
Vring out loop 0
Rsupply vdd vss 1.2k
Vref ref vss 0.49
.ends
