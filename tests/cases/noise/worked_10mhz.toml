# the worked example of the noise reference: stages of Negative capacitances in TIA
# applications, Table 4.1, without their gate-drain capacitances, at 10 MHz and 27 C,
# with stage one's thermal noise of equation 3.34 only; capacitances in F, Rf in ohm
frequency = 10e6
c = 70e-15
photodiode = 7e-12
rf = 275e3
cf = 30e-15
load = 60e-15

# input-referred PSD of stage one's noise in (pA)^2/Hz
complete = 0.2111
thesis = 0.01621
