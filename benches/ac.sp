tia10 ac: transimpedance, bandwidth and peaking, dark and under photocurrent in either sense
* The lit states draw 0.5, 1, 1.5 and 2 uA out of in (out rises) and push the
* same into in (out falls). zt_dbohm, bw_mhz and peaking_db are the worse of the
* dark state and 1 uA drawn out of in; bw_lit_mhz and peaking_lit_db are the
* worst of the eight lit states, since the curve need not be monotonic.
* An ac analysis draws an unstable circuit as if it were stable, so each state
* also gets a small current kick in a transient run. A kick response still above
* a tenth of its first swing from 0.5 to 0.6 us marks the state unstable, and its
* peaking reads 99. The loop's poles lie near its bandwidth, so a stable state
* decays with a time constant of 10 to 20 ns, and the bound flags any response
* slower than about 210 ns. A step of 2 ns gives 25 points a period at 20 MHz.

Xdut in out ref vdd vss tia10
Vdd vdd 0 {vdd}
Vss vss 0 0
Cpd in vss {cpd}
Cout out vss {cload}
Cref ref vss {cload}
Iph in vss dc 0 ac 1
Ikick in vss pulse(0 0.1u 20n 1n 1n 5n 10u)

.control
set states = ( dark drawn_0u5 drawn_1u0 drawn_1u5 drawn_2u0 pushed_0u5 pushed_1u0 pushed_1u5 pushed_2u0 )
set index = 1
set zt_dbohm = 1e30
set bw_mhz = 1e30
set peaking_db = -1e30
set bw_lit_mhz = 1e30
set peaking_lit_db = -1e30

foreach current 0 0.5e-6 1e-6 1.5e-6 2e-6 -0.5e-6 -1e-6 -1.5e-6 -2e-6
  set state = $states[$index]
  alter iph dc = $current

  * kick
  tran 2n 0.6u
  meas tran kick_pp pp v(out) from=20n to=220n
  meas tran tail_pp pp v(out) from=0.5u to=0.6u
  let growth = tail_pp / kick_pp
  set growth = "$&growth"

  ac dec 100 1k 1g
  meas ac zt find vdb(out) at=10k
  meas ac top max vdb(out) from=10k to=1g
  let level = zt - 3
  set level = "$&level"
  meas ac bw when vdb(out)=$level fall=1
  let bw_state = bw / 1e6
  let peaking_state = top - zt
  * the range of top starts at 10 kHz, so a reading below zero is the
  * interpolation of find against max
  if peaking_state < 0
    let peaking_state = 0
  end
  if $growth > 0.1
    let peaking_state = 99
  end
  set zt = "$&zt"
  set bw = "$&bw_state"
  set peaking = "$&peaking_state"
  echo "zt_{$state}_dbohm = $zt"
  echo "bw_{$state}_mhz = $bw"
  echo "peaking_{$state}_db = $peaking"
  echo "state $state: photocurrent $current A drawn out of in, kick growth $growth"

  * the specification's rows read the dark state and 1 uA drawn out of in
  if $current = 0 or $current = 1e-6
    if $zt < $zt_dbohm
      set zt_dbohm = $zt
    end
    if $bw < $bw_mhz
      set bw_mhz = $bw
    end
    if $peaking > $peaking_db
      set peaking_db = $peaking
    end
  end
  if $current <> 0
    if $bw < $bw_lit_mhz
      set bw_lit_mhz = $bw
    end
    if $peaking > $peaking_lit_db
      set peaking_lit_db = $peaking
    end
  end

  let next = $index + 1
  set index = "$&next"
end

echo "zt_dbohm = $zt_dbohm"
echo "bw_mhz = $bw_mhz"
echo "peaking_db = $peaking_db"
echo "bw_lit_mhz = $bw_lit_mhz"
echo "peaking_lit_db = $peaking_lit_db"
.endc
.end
