# the amplifier of Table 4.1 in the closed loop of section 3.2.3, with an ideal Rf
# of 150 kOhm as in the thesis's Figures 3.2 to 3.4; Cf = 0 makes the
# transimpedance go unstable before the loop gain
stages = "../twoport/table_4_1.toml"
capacitance_unit = "fF"
resistance_unit = "kOhm"

rf = 150.0
c_pd = 7000.0
c_load = 60.0

# bisection over the range, and the distance from each limit at which the
# Nyquist count is taken on either side
low = 20.0
high = 400.0
scan = 16
steps = 12
step = 1.0

[[limits]]
cf = 30.0
first = "loop_gain"
# (P, N) below and above the loop-gain limit, then the closed-loop limit
loop_gain = [[0, 0], [2, 2]]
transimpedance = [[2, 2], [2, 0]]
# section 3.2.3 reads both limits off its pole plots
thesis_loop_gain = 112.0
thesis_transimpedance = 200.0
thesis_tolerance = 0.02

[[limits]]
cf = 0.0
first = "transimpedance"
loop_gain = [[0, -2], [2, 0]]
transimpedance = [[0, 0], [0, -2]]

# Figure 3.4: the Nyquist plots at three values of C, with Cf = 30 fF
[[figure_3_4]]
c = 70.0
poles = 0
encirclements = 0

[[figure_3_4]]
c = 120.0
poles = 2
encirclements = 2

[[figure_3_4]]
c = 205.0
poles = 2
encirclements = 0
