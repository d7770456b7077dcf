* stand-in for tia10 with a single-pole transimpedance and white input noise:
* a noiseless amplifier of gain 1e6 around Rf = 100 kOhm and Cf = 318.31 fF,
* a pole at 5 MHz, and Rf's thermal noise as the only source
.subckt tia10 in out ref vdd vss
Vbias bias vss 0.5
Eamp out vss bias in 1e6
Rf in out 100k
Cf in out 318.31f
Rsupply vdd vss 1.2k
Rref ref vss 1k
.ends
