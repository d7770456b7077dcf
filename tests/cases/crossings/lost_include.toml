include = "tests/cases/crossings/absent.limits.toml"
