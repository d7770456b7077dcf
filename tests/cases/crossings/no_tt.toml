kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 85
params = {cpd = 50e-12, cload = 100e-15}
