#!/usr/bin/env bash
# xschem_netlist.sh SCHEMATIC OUTDIR [--lvs]: writes OUTDIR/NAME.spice as a subcircuit,
# or with --lvs OUTDIR/NAME.cdl in the LVS form of the kit's symbols
set -euo pipefail
schematic=$1
outdir=$2
name=$(basename "$schematic" .sch)
suffix=spice
options='set undo_type memory; set top_is_subckt 1'
if [ "${3:-}" = "--lvs" ]; then
  suffix=cdl
  options="$options; set lvs_netlist 1"
elif [ -n "${3:-}" ]; then
  echo "xschem_netlist: unknown option $3" >&2
  exit 2
fi
netlist=$outdir/$name.$suffix

# xschem exits 1 without a netlist where HOME has no .xschem folder, and the
# kit's xschemrc reads PDK, which this machine sets to another kit
mkdir -p "$HOME/.xschem" "$outdir"
rm -f "$netlist"
PDK=ihp-sg13g2 xschem -n -s -q -x \
  --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
  --tcl "$options" \
  -o "$outdir" -N "$name.$suffix" "$schematic" </dev/null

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
