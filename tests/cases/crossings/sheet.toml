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
res = "wcs"
cap = "bcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "op"
deck = "benches/op.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 10
unit = "MHz"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 40

[[spec]]
name = "offset"
figure = "op.offset_mv"
min = -20
max = 20
unit = "mV"

[[spec]]
name = "wire_length"
figure = "route.wire_um"
max = 500
unit = "um"

[[spec]]
name = "peaking_stretch"
figure = "ac.peaking_db"
max = 0.5
stretch = true
unit = "dB"

[[spec]]
name = "settling_stretch"
figure = "step.settle_ns"
max = 5
stretch = true
unit = "ns"

[[spec]]
name = "offset_samples"
figure = "op.offset_mv"
min = -20
max = 20
samples = 30
statistic = "3sigma"
unit = "mV"

[[spec]]
name = "area"
figure = "dut.area_um2"
max = 20000
stretch = true
unit = "um2"
