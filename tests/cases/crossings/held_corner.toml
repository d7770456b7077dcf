include = "signoff/tia10.limits.toml"

[[corner]]
name = "sf_slow_passives"
process = "sf"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
params = {cpd = 50e-12, cload = 100e-15}
