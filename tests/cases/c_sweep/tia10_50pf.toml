# tia10 as drawn behind its 50 pF photodiode, at the bandwidth the drawn block has at tt on its schematic
name = "tia10_50pf"
sizes = "design/tia10/sizes.toml"
schematic = "design/tia10/tia10.sch"
limits = "signoff/tia10.limits.toml"
corner = "tt"
cpd = 50e-12
cload = 100e-15
bandwidth = 15e6
c_start_ff = 0
c_stop_ff = 160
c_step_ff = 20
rf_length_um = [4.0, 200.0]
