tia10 op: output offset against ref and supply current in the dark, and the swing of out under 1 uA
* The swing is read in both senses: 1 uA drawn out of in raises out, 1 uA
* pushed into in lowers it. swing_mv is the smaller of the two, each taken in
* its own sense, so a swing the wrong way reads negative.

Xdut in out ref vdd vss tia10
Vdd vdd 0 {vdd}
Vss vss 0 0
Cpd in vss {cpd}
Cout out vss {cload}
Cref ref vss {cload}
Iph in vss dc 0

.control
op
let offset_mv = (v(out) - v(ref)) * 1000
let idd_ma = -i(vdd) * 1000
echo "out = $&v(out) V, ref = $&v(ref) V, in = $&v(in) V"
echo "offset_mv = $&offset_mv"
echo "idd_ma = $&idd_ma"
set offset_mv = "$&offset_mv"

* the swing that a decision threshold at mid-swing would split
alter iph dc = 1e-6
op
let swing_drawn_mv = (v(out) - v(ref)) * 1000 - $offset_mv
set swing_drawn_mv = "$&swing_drawn_mv"
alter iph dc = -1e-6
op
let swing_pushed_mv = $offset_mv - (v(out) - v(ref)) * 1000
set swing_pushed_mv = "$&swing_pushed_mv"
set swing_mv = $swing_drawn_mv
if $swing_pushed_mv < $swing_drawn_mv
  set swing_mv = $swing_pushed_mv
end
echo "swing_drawn_mv = $swing_drawn_mv"
echo "swing_pushed_mv = $swing_pushed_mv"
echo "swing_mv = $swing_mv"
.endc
.end
