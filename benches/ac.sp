tia10 ac: transimpedance, bandwidth and peaking, dark and under 1 uA photocurrent
* An ac analysis draws an unstable circuit as if it were stable, so each state
* also gets a small current kick in a transient run. A kick response that has not
* died away after a microsecond marks the state unstable, and peaking_db = 99.

Xdut in out ref vdd vss tia10
Vdd vdd 0 {vdd}
Vss vss 0 0
Cpd in vss {cpd}
Cout out vss {cload}
Cref ref vss {cload}
Iph in vss dc 0 ac 1
Ikick in vss pulse(0 0.1u 20n 1n 1n 5n 10u)

.control
* dark
tran 0.5n 1.2u
meas tran kick_pp pp v(out) from=20n to=220n
meas tran tail_pp pp v(out) from=1.0u to=1.2u
let growth = tail_pp / kick_pp
set growth_dark = "$&growth"
ac dec 100 1k 1g
meas ac zt find vdb(out) at=10k
meas ac top max vdb(out) from=10k to=1g
let level = zt - 3
set level = "$&level"
meas ac bw when vdb(out)=$level fall=1
set zt_dark = "$&zt"
set bw_dark = "$&bw"
let peaking = top - zt
set peaking_dark = "$&peaking"

* lit
alter iph dc = 1e-6
tran 0.5n 1.2u
meas tran kick_pp pp v(out) from=20n to=220n
meas tran tail_pp pp v(out) from=1.0u to=1.2u
let growth = tail_pp / kick_pp
set growth_lit = "$&growth"
ac dec 100 1k 1g
meas ac zt find vdb(out) at=10k
meas ac top max vdb(out) from=10k to=1g
let level = zt - 3
set level = "$&level"
meas ac bw when vdb(out)=$level fall=1
set zt_lit = "$&zt"
set bw_lit = "$&bw"
let peaking = top - zt
set peaking_lit = "$&peaking"

echo "state dark: zt = $zt_dark dB bw = $bw_dark Hz peaking = $peaking_dark dB kick growth = $growth_dark"
echo "state lit: zt = $zt_lit dB bw = $bw_lit Hz peaking = $peaking_lit dB kick growth = $growth_lit"

* worst of the two states
setplot const
let zt_dbohm = $zt_dark
if $zt_lit < $zt_dark
  let zt_dbohm = $zt_lit
end
let bw_mhz = $bw_dark / 1e6
if $bw_lit < $bw_dark
  let bw_mhz = $bw_lit / 1e6
end
let peaking_db = $peaking_dark
if $peaking_lit > $peaking_dark
  let peaking_db = $peaking_lit
end
if $growth_dark > 0.1
  let peaking_db = 99
end
if $growth_lit > 0.1
  let peaking_db = 99
end
let bw_lit_mhz = $bw_lit / 1e6
let peaking_lit_db = $peaking_lit
if $growth_lit > 0.1
  let peaking_lit_db = 99
end
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "bw_lit_mhz = $&bw_lit_mhz"
echo "peaking_lit_db = $&peaking_lit_db"
.endc
.end
