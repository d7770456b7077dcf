[stage1]
l = 0.5
nmos_w = 1.5
pmos_w = 3.0
diode_w = 0.75
fingers = 1

[replica]
l = 0.5
nmos_w = 1.5
pmos_w = 3.0
diode_w = 0.75
fingers = 6

[stage2]
l = 0.5
nmos_w = 1.5
pmos_w = 3.0
diode_w = 0.75
fingers = 5

[stage3]
l = 0.5
nmos_w = 1.5
pmos_w = 3.0
diode_w = 0.75
fingers = 3

[rf]
segments = 1
w = 0.6
l = 30.0

[c]
w = 10.0
l = 12.5

[cf]
w = 0.001
l = 5
