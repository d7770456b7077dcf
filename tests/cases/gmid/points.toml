# off-grid points of the gm/ID tables at tia10's operating points
# node voltages of an ngspice op of build/tia10.spice (drawn sizes, L = 1 um) and of the same sizes at
# L = 2 um, in the dark and with 2 uA drawn from in (+) or pushed into it (-), 2026-12-22;
# the points at L = 0.5 um take the L = 1 um voltages; pmos voltages are VSG and VSD

[[point]]
name = "stage one nmos, tt, dark"
device = "sg13_lv_nmos"
corner = "tt"
temp = 27
l = 1.0
w = 2.0
fingers = 20
vgs = 0.5162
vds = 0.5162

[[point]]
name = "stage one pmos, tt, dark"
device = "sg13_lv_pmos"
corner = "tt"
temp = 27
l = 1.0
w = 4.0
fingers = 20
vgs = 0.6838
vds = 0.6838

[[point]]
name = "stage one nmos, ff, 85 C, 1.32 V, dark"
device = "sg13_lv_nmos"
corner = "ff"
temp = 85
l = 1.0
w = 2.0
fingers = 20
vgs = 0.5728
vds = 0.5728

[[point]]
name = "stage three pmos, ff, 85 C, 1.08 V, 2 uA drawn"
device = "sg13_lv_pmos"
corner = "ff"
temp = 85
l = 1.0
w = 4.0
fingers = 3
vgs = 0.6321
vds = 0.5071

[[point]]
name = "stage three diode, ff, 85 C, 1.08 V, 2 uA drawn"
device = "sg13_lv_pmos"
corner = "ff"
temp = 85
l = 1.0
w = 1.0
fingers = 3
vgs = 0.5071
vds = 0.5071

[[point]]
name = "stage three nmos, ff, 85 C, 1.08 V, 2 uA pushed"
device = "sg13_lv_nmos"
corner = "ff"
temp = 85
l = 1.0
w = 2.0
fingers = 3
vgs = 0.4847
vds = 0.3558

[[point]]
name = "stage three pmos, ss, -40 C, 1.08 V, 2 uA drawn"
device = "sg13_lv_pmos"
corner = "ss"
temp = -40
l = 1.0
w = 4.0
fingers = 3
vgs = 0.621
vds = 0.5002

[[point]]
name = "stage one nmos, ff, 85 C, 1.32 V, dark, L = 2 um"
device = "sg13_lv_nmos"
corner = "ff"
temp = 85
l = 2.0
w = 2.0
fingers = 20
vgs = 0.5648
vds = 0.5647

[[point]]
name = "stage three pmos, ff, 85 C, 1.08 V, 2 uA drawn, L = 2 um"
device = "sg13_lv_pmos"
corner = "ff"
temp = 85
l = 2.0
w = 4.0
fingers = 3
vgs = 0.6414
vds = 0.5145

[[point]]
name = "stage two nmos, ss, -40 C, 1.08 V, 2 uA pushed, L = 2 um"
device = "sg13_lv_nmos"
corner = "ss"
temp = -40
l = 2.0
w = 2.0
fingers = 3
vgs = 0.4578
vds = 0.4828

[[point]]
name = "stage one nmos, tt, dark, L = 0.5 um"
device = "sg13_lv_nmos"
corner = "tt"
temp = 27
l = 0.5
w = 2.0
fingers = 20
vgs = 0.5162
vds = 0.5162

[[point]]
name = "stage three pmos, ss, -40 C, 1.08 V, 2 uA pushed, L = 0.5 um"
device = "sg13_lv_pmos"
corner = "ss"
temp = -40
l = 0.5
w = 4.0
fingers = 3
vgs = 0.5862
vds = 0.7136

[[point]]
name = "stage two diode, sf, 27 C, dark, L = 0.5 um, 4 fingers"
device = "sg13_lv_pmos"
corner = "sf"
temp = 27
l = 0.5
w = 1.0
fingers = 4
vgs = 0.6838
vds = 0.6838
