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
temp = 85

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
corners = ["tt"]
unit = "MHz"

[[spec]]
name = "offset"
figure = "op.offset_mv"
min = -20
max = 20
unit = "mV"
