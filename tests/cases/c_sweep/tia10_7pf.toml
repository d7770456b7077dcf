# the same amplifier at the thesis's scale, behind 7 pF, where 0 to 160 fF moves the input capacitance many times over
name = "tia10_7pf"
sizes = "design/tia10/sizes.toml"
schematic = "design/tia10/tia10.sch"
limits = "signoff/tia10.limits.toml"
corner = "tt"
cpd = 7e-12
cload = 100e-15
bandwidth = 20e6
c_start_ff = 0
c_stop_ff = 160
c_step_ff = 20
rf_length_um = [10.0, 800.0]
