# Negative capacitances in TIA applications, Table 4.1: the three-inverter amplifier
# (0.35 um BiCMOS) at its DC operating point, NMOS and PMOS summed per stage
conductance_unit = "uS"
capacitance_unit = "fF"

[[stage]]
gm = 14052.0
gds = 139.81
gm_diode = 480.4
gds_diode = 5.97
cj = 272.06
cj_diode = 13.94
cgs = 967.00
cgs_diode = 48.68
cgd = 59.870
cgd_diode = 2.998

[[stage]]
gm = 1893.4
gds = 17.57
gm_diode = 480.4
gds_diode = 5.97
cj = 37.57
cj_diode = 13.94
cgs = 117.99
cgs_diode = 48.68
cgd = 7.412
cgd_diode = 2.998

[[stage]]
gm = 1893.4
gds = 17.57
gm_diode = 480.2
gds_diode = 5.97
cj = 34.26
cj_diode = 13.94
cgs = 117.99
cgs_diode = 48.68
cgd = 7.412
cgd_diode = 2.998

# figures the thesis gives for these values: A_C and A_0 in section 3.2.1,
# and equation 4.1 at C = 70 fF in section 4.1
[figures]
a1_a2 = 84.4
a0 = -316.0
c_ff = 70.0
gain_minimum_ghz = 4.59
