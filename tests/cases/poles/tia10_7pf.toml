# tia10's amplifier and Rf behind 7 pF with Cf of 45 fF, where AB is unstable and Z stable over a window of C;
# with Rf at 55 kOhm the window closes at Cf of 30 fF (Z unstable from 121.5 fF, AB from 153.5 fF), and
# 45 fF keeps the Rf Cf of 2.5 ns that the study had with Rf at 83 kOhm and 30 fF
name = "tia10_7pf_cf45"
sizes = "design/tia10/sizes.toml"
schematic = "design/tia10/tia10.sch"
limits = "signoff/tia10.limits.toml"
corner = "tt"
cpd = 7e-12
cload = 100e-15
cf_ff = 45
c_range_ff = [0, 600]
# a step of photocurrent small enough to stay linear (about 0.8 mV at out), and the window it is watched
step_a = 10e-9
stop_s = 3e-6
