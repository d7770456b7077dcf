kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "bandwidth_lit"
figure = "ac.bw_lit_mhz"
min = 10
unit = "MHz"

[[spec]]
name = "peaking_lit"
figure = "ac.peaking_lit_db"
max = 1
unit = "dB"
