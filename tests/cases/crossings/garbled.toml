include = "signoff/tia10.limits.toml"

[[corner]
name = "slow"
