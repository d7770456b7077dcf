# peaking in dB at C = 0, 20, ..., 160 fF, each with its edge past 1 dB

# 0.9 dB at 100 fF and 1.3 dB at 120 fF: a quarter of the step
[between]
peaking_db = [0.0, 0.0, 0.1, 0.3, 0.6, 0.9, 1.3, 1.8, 2.4]
status = "inside"
edge_ff = 105.0

# exactly 1 dB is not past the limit
[at_the_limit]
peaking_db = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.0, 1.2, 1.4]
status = "inside"
edge_ff = 120.0

[flat]
peaking_db = [0.0, 0.0, 0.0, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0]
status = "above"
edge_ff = 160.0

[already_past]
peaking_db = [1.01, 1.1, 1.3, 1.6, 2.0, 2.5, 3.1, 3.8, 4.6]
status = "below"
edge_ff = 0.0

# past at 60 fF, back under at 80 fF, past again from 120 fF: the first edge counts
[twice]
peaking_db = [0.2, 0.6, 1.4, 0.8, 0.9, 0.95, 1.5, 2.0, 2.5]
status = "inside"
edge_ff = 30.0

# the bench's reading of a state that does not settle, straight after 0.8 dB
[unstable]
peaking_db = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 99.0, 99.0]
status = "unstable"
edge_ff = 120.0
