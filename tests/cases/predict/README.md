# Figures of a crossings run

values.csv is signoff's spec/values.csv of `make crossings` at 5d93ac2 on 2026-12-22 (build/signoff/tia10-crossings/spec/values.csv), byte for byte. states.csv was written from the same run by `tools/crossings.py states build/crossings/tia10.toml build/signoff/tia10-crossings/spec/ac STATES.md --csv states.csv`, with the transimpedance column of commit "crossings: the states table keeps each light state's transimpedance". Both are the simulated side of `restia predict --against`, and neither has been edited.

The TOML files beside them are cases written here for tests/test_predict.py.
