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
cap = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27

[[corner]]
name = "cold"
process = "tt"
vdd = 1.2
temp = -40

[[corner]]
name = "hot"
process = "tt"
vdd = 1.2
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
unit = "MHz"

[[spec]]
name = "offset"
figure = "op.offset_mv"
min = -20
max = 20
unit = "mV"

[[spec]]
name = "offset_samples"
figure = "op.offset_mv"
min = -20
max = 20
samples = 30
statistic = "3sigma"
unit = "mV"

[[spec]]
name = "peaking_stretch"
figure = "ac.peaking_db"
max = 0.5
stretch = true
unit = "dB"

[[spec]]
name = "area"
figure = "dut.area_um2"
max = 20000
stretch = true
unit = "um2"
