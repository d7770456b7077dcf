# Review table

One row for each finding of the plan's design review, with the test or run that must show it stays fixed and its result on the date given.

| id | finding | shown by | state on 2026-12-21 |
|---|---|---|---|
| R1 | The thesis's input-referred noise credits the negative capacitance with lower front-end noise. | the C sweep, both noise figures, both cases | not built (restia:sweep). The first cut sets C for bandwidth; its schematic sweep gave 15.3, 16.2 and 17.1 nA at ss_hot for C of 0, 60 and 120 fF. |
| R2 | PSP reports overlap capacitance apart, so gate capacitances read from the instance are too small. | a table test against an AC run at one point | not built (restia:tables) |
| R3 | At 50 pF the window in which the loop gain is unstable and the transimpedance stable is a few tens of fF wide. | the pole study | not built (restia:poles) |
| R4 | An ac analysis shows an unstable circuit as flat. | tests/test_ac_bench.py; the double_c fault | The ac bench kicks each state in a transient run and prints peaking_db = 99 where the kick does not die away. With C of about 4 pF (tests/cases/unstable_sizes.toml) the dark state's .ac shows 0 dB of peaking and the bench prints 99; the test passes. The double_c fault is not planted yet. |
| R5 | Supply current is not worst at ff_cold for short channels. | the supply_current row at every corner; a sizing test | The row is run at every corner. At L = 1 um ff_cold draws most, 1.359 mA against 1.152 mA at ff_hot and 0.659 mA at tt (`make`, extracted, 2026-12-21). The sizing test is not built (restia:sizing). |
| R6 | The noise row binds at ss_hot, where flicker noise is a large part. | the noise row at every corner; a sizing test | The row is run at every corner and binds at ss_hot, 16.3 nA against 12.0 nA at tt (`make`, extracted, 2026-12-21). The sizing test is not built (restia:sizing). |
| R7 | The offset is not set by stage one and the replica alone. | the offset_corners row; the offset row | All stages use stage one's unit and length. On the extracted netlist (`make`, 2026-12-21) the offset without mismatch is at most 0.07 mV in size at any corner, and mean + 3 sigma of 30 samples is 3.47 mV. |
| R8 | With a low-gain design the C sweep cannot tell a right model from a wrong one. | the miller_plus_one fault on both cases | not built (restia:sweep, restia:faults:miller_plus_one) |
| R9 | A locked open row tia10:* would let a met row regress without failing CI. | the lock check | signoff/pending names one row for each open tia10 item in place of tia10:*. The locked list still holds tia10:*, so a regression that adds a new tia10 row is only caught once the lock is narrowed. |
| R10 | The README's two commands cannot set anything up on a fresh machine. | .ci/run with an empty HOME on a clean clone | `make` and `make test` depend on `setup`, and every ngspice run of the project's tests gets PDK and a copy of the kit's .spiceinit in its run folder. |
