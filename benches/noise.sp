tia10 noise: input-referred noise over the band and wide
* irn_na divides the output noise by the 10 kHz transimpedance. irn_input_na
* integrates the input-referred density itself, which is larger where the
* transimpedance falls inside the band. The band run takes 200 points a
* decade because ngspice's inoise_total reads 1 % high at 50 on a single pole
* at 5 MHz, and 0.3 % high at 200.

Xdut in out ref vdd vss tia10
Vdd vdd 0 {vdd}
Vss vss 0 0
Cpd in vss {cpd}
Cout out vss {cload}
Cref ref vss {cload}
Iph in vss dc 0 ac 1

.control
ac lin 1 10k 10k
let zt_ohm = mag(v(out))
set zt_ohm = "$&zt_ohm"

noise v(out) iph dec 200 1k 10meg
setplot noise2
set band_v = "$&onoise_total"
set band_a = "$&inoise_total"
noise v(out) iph dec 50 1k 1g
setplot noise4
set wide_v = "$&onoise_total"

setplot const
let irn_na = $band_v / $zt_ohm * 1e9
let irn_input_na = $band_a * 1e9
let irn_wide_na = $wide_v / $zt_ohm * 1e9
echo "zt at 10 kHz = $zt_ohm Ohm, output noise = $band_v V (band), $wide_v V (wide)"
echo "irn_na = $&irn_na"
echo "irn_input_na = $&irn_input_na"
echo "irn_wide_na = $&irn_wide_na"
.endc
.end
