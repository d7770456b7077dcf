# a corner above the tables' temperatures
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {cpd = 50e-12, cload = 100e-15}

[[corner]]
name = "tt_125"
process = "tt"
vdd = 1.2
temp = 125
params = {cpd = 50e-12, cload = 100e-15}
