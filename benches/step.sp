tia10 step: settling after a 1 uA photocurrent step

Xdut in out ref vdd vss tia10
Vdd vdd 0 {vdd}
Vss vss 0 0
Cpd in vss {cpd}
Cout out vss {cload}
Cref ref vss {cload}
Iph in vss pulse(0 1u 100n 1n 1n 10u 20u)

.control
tran 0.5n 2u
meas tran before avg v(out) from=50n to=100n
meas tran final avg v(out) from=1.9u to=2u
meas tran tail_pp pp v(out) from=1.5u to=2u
meas tran top max v(out) from=100n to=2u
let settled = final - before
let step_mv = settled * 1000
let tail_pct = tail_pp / abs(settled) * 100
let overshoot_pct = (top - final) / abs(settled) * 100
echo "step_mv = $&step_mv"
echo "tail_pct = $&tail_pct"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
