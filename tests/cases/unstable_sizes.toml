# tia10 with C of about 4 pF, so that the loop oscillates while .ac shows no peaking
# every stage is built from stage one's unit finger; fingers counts each of nmos, pmos and diode

[stage1]
l = 1.0
nmos_w = 2.0
pmos_w = 4.0
diode_w = 1.0
fingers = 20

[replica]
l = 1.0
nmos_w = 2.0
pmos_w = 4.0
diode_w = 1.0
fingers = 2

[stage2]
l = 1.0
nmos_w = 2.0
pmos_w = 4.0
diode_w = 1.0
fingers = 3

[stage3]
l = 1.0
nmos_w = 2.0
pmos_w = 4.0
diode_w = 1.0
fingers = 3

# rppd in equal segments from out to in
[rf]
segments = 8
w = 0.5
l = 24.0

# cap_cmim, in to the output of stage two
[c]
w = 52.0
l = 52.0

# cap_cmim, out to in
[cf]
w = 4.5
l = 4.5
