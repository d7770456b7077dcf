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

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "op"
deck = "benches/op.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[spec]]
name = "transimpedance"
figure = "ac.zt_dbohm"
min = 80
unit = "dBOhm"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 10
unit = "MHz"

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 1
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.irn_na"
max = 20
unit = "nA"

[[spec]]
name = "noise_input"
figure = "noise.irn_input_na"
max = 20
unit = "nA"

[[spec]]
name = "noise_stretch"
figure = "noise.irn_na"
max = 12
unit = "nA"
stretch = true

[[spec]]
name = "offset"
figure = "op.offset_mv"
min = -20
max = 20
samples = 30
statistic = "3sigma"
unit = "mV"

[[spec]]
name = "offset_corners"
figure = "op.offset_mv"
min = -20
max = 20
unit = "mV"

[[spec]]
name = "supply_current"
figure = "op.idd_ma"
max = 1.5
unit = "mA"

[[spec]]
name = "stability"
figure = "step.tail_pct"
max = 1
unit = "%"

[[spec]]
name = "area"
figure = "tia10.area_um2"
max = 20000
unit = "um2"
stretch = true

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

[[spec]]
name = "decision_swing"
figure = "op.swing_mv"
min = 40
unit = "mV"
