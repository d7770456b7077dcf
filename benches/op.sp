tia10 op: output offset against ref and supply current in the dark, and the swing of out under 1 uA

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
let lit_mv = (v(out) - v(ref)) * 1000
let swing_mv = lit_mv - $offset_mv
echo "swing_mv = $&swing_mv"
.endc
.end
