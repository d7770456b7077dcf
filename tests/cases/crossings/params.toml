kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {cpd = 40e-12, cload = 80e-15}

[[corner]]
name = "ss_mixed"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "bcs"
params = {cpd = 60e-12, cload = 120e-15}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
params = {cpd = 60e-12, cload = 120e-15}
