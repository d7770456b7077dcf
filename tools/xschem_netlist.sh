#!/usr/bin/env bash
# xschem_netlist.sh SCHEMATIC OUTDIR: writes OUTDIR/NAME.spice as a subcircuit
set -euo pipefail
schematic=$1
outdir=$2
name=$(basename "$schematic" .sch)
netlist=$outdir/$name.spice

# xschem exits 1 without a netlist where HOME has no .xschem folder, and the
# kit's xschemrc reads PDK, which this machine sets to another kit
mkdir -p "$HOME/.xschem" "$outdir"
rm -f "$netlist"
PDK=ihp-sg13g2 xschem -n -s -q -x \
  --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
  -o "$outdir" -N "$name.spice" "$schematic" </dev/null

# xschem exits 0 after most failures, so the netlist itself is checked
fail() {
  echo "xschem_netlist: $1" >&2
  rm -f "$netlist"
  exit 1
}
[ -s "$netlist" ] || fail "xschem wrote no $netlist"
grep -Eqi "^\.subckt $name( |\$)" "$netlist" || fail "$netlist has no .subckt $name"
! grep -qi 'is missing' "$netlist" || fail "a symbol of $schematic was not found"
grep -Eq '^[A-Za-z]' "$netlist" || fail "$netlist has no devices"
