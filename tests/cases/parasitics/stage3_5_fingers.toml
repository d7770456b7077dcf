# tia10 sizes with two more fingers on stage three
# lengths and widths in um; fingers counts each of nmos, pmos and diode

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
fingers = 5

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
