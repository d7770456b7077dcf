# two corners and the rows that worst() judges, for tests/test_predict.py
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {cpd = 50e-12, cload = 100e-15}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 85
params = {cpd = 50e-12, cload = 100e-15}

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "op"
deck = "benches/op.sp"

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 1
unit = "dB"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 10
unit = "MHz"

[[spec]]
name = "bandwidth_lit"
figure = "ac.bw_lit_mhz"
min = 10
unit = "MHz"

[[spec]]
name = "offset_corners"
figure = "op.offset_mv"
min = -20
max = 20
unit = "mV"

[[spec]]
name = "area"
figure = "tia10.area_um2"
max = 20000
unit = "um2"
stretch = true
