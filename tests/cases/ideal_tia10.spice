* stand-in for tia10 whose figures have closed forms: a noiseless amplifier of
* gain 1e4 with Rf = 100 kOhm, 1 mA drawn from vdd, ref 10 mV below out
.subckt tia10 in out ref vdd vss
Vbias bias vss 0.5
Eamp out vss bias in 1e4
Rf in out 100k
Rsupply vdd vss 1.2k
Vref ref vss 0.49
.ends
