# Negative capacitances in TIA applications, sections 3.2.1 and 3.2.2: the values
# behind the two closed-form limits and the a2 condition, and the figures given there
capacitance_unit = "fF"
resistance_unit = "kOhm"

cf = 30.0
c_pd = 7000.0
c_i = 1000.0
c_load = 60.0
a0 = -316.0
a_c = 84.4
r2 = 2.0
r3 = 2.0

[figures]
closed_loop_limit = 207.0
loop_gain_limit = 95.1
a2_bound = -1665.0
tolerance = 0.01
