tia10 step: settling after photocurrent steps of 1 and 2 uA in either sense
* step_mv and overshoot_pct are read from the 1 uA step drawn out of in, which
* raises out; tail_pct is the worst of the four steps.

Xdut in out ref vdd vss tia10
Vdd vdd 0 {vdd}
Vss vss 0 0
Cpd in vss {cpd}
Cout out vss {cload}
Cref ref vss {cload}
Iph in vss pulse(0 1u 100n 1n 1n 10u 20u)

.control
set states = ( drawn_1u0 drawn_2u0 pushed_1u0 pushed_2u0 )
set index = 1
set tail_pct = -1e30

foreach current 1e-6 2e-6 -1e-6 -2e-6
  set state = $states[$index]
  alter @iph[pulse] = [ 0 $current 100n 1n 1n 10u 20u ]
  tran 1n 2u
  meas tran before avg v(out) from=50n to=100n
  meas tran final avg v(out) from=1.9u to=2u
  meas tran tail_pp pp v(out) from=1.5u to=2u
  meas tran top max v(out) from=100n to=2u
  let settled = final - before
  let tail_state = tail_pp / abs(settled) * 100
  let step_state = settled * 1000
  set tail = "$&tail_state"
  echo "step_{$state}_mv = $&step_state"
  echo "tail_{$state}_pct = $tail"
  if $tail > $tail_pct
    set tail_pct = $tail
  end

  if $current = 1e-6
    let step_mv = settled * 1000
    let overshoot_pct = (top - final) / abs(settled) * 100
    set step_mv = "$&step_mv"
    set overshoot_pct = "$&overshoot_pct"
  end

  let next = $index + 1
  set index = "$&next"
end

echo "step_mv = $step_mv"
echo "tail_pct = $tail_pct"
echo "overshoot_pct = $overshoot_pct"
.endc
.end
