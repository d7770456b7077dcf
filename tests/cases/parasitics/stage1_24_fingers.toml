# tia10 sizes with four more fingers on stage one
# tia10 sizes: lengths and widths in um
# every stage is built from stage one's unit finger; fingers counts each of nmos, pmos and diode

[stage1]
l = 1.0
nmos_w = 2.0
pmos_w = 4.0
diode_w = 1.0
fingers = 24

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
l = 13.0

# cap_cmim, in to the output of stage two
[c]
w = 4.42
l = 4.42

# cap_cmim, out to in
[cf]
w = 7.16
l = 7.16
