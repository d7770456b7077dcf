kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "below"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "above"
process = "ff"
vdd = 1.32
temp = -40

[[bench]]
name = "op"
deck = "benches/op.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[spec]]
name = "headroom"
figure = "op.headroom_mv"
min = 0
unit = "mV"

[[spec]]
name = "overshoot"
figure = "step.overshoot_pct"
max = 0.0
unit = "%"
