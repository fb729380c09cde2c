#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "netlist.sh: $*" >&2
  exit 1
}

[ $# -eq 2 ] || [ $# -eq 3 ] || fail "usage: netlist.sh CELL OUTDIR [SCHEMATIC_FOLDER]"
cell=$1
outdir=$2

# the cells' schematics lie beside this script; the study's have their own folder
here=$(cd "${3:-$(dirname "$0")}" && pwd) || fail "no schematic folder $3"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
schematic=$here/$cell.sch

[ -f "$rcfile" ] || fail "kit xschemrc not found at $rcfile"
[ -f "$schematic" ] || fail "schematic not found at $schematic"
[ -f "$here/$cell.sym" ] || fail "symbol not found at $here/$cell.sym, needed for the port order"
command -v xschem >/dev/null || fail "xschem not found in PATH"
mkdir -p "$outdir" || fail "cannot create $outdir"

# run xschem under a throwaway home, because it writes into ~/.xschem and
# exits 1 without a message when HOME is unset or missing.
work=$(mktemp -d)
trap 'rm -rf "$work" "$outdir/$cell.spice.tmp"' EXIT
mkdir "$work/home" "$work/home/.xschem" "$work/out"

# netlist
HOME=$work/home xschem -n -s -q -x \
  --rcfile "$rcfile" \
  --tcl 'set undo_type memory; set top_is_subckt 1; set spiceprefix 1' \
  -o "$work/out" -N "$cell.spice" "$schematic" </dev/null >"$work/log" 2>&1 || {
  cat "$work/log" >&2
  fail "xschem failed on $schematic"
}

# checks
netlist=$work/out/$cell.spice
[ -s "$netlist" ] || { cat "$work/log" >&2; fail "xschem wrote no netlist for $cell"; }
grep -q "^\.subckt $cell " "$netlist" || fail "no .subckt $cell line in the netlist"
devices=$(sed -n 's/^C {sg13g2_pr\/[^}]*} [^{]*{name=\([^ }]*\).*/\1/p' "$schematic")
[ -n "$devices" ] || fail "no kit devices found in $schematic"
for device in $devices; do
  grep -Eq "^X?$device " "$netlist" || fail "device $device missing from the netlist of $cell"
done
grep -q '^\.ends' "$netlist" || fail "no .ends line in the netlist of $cell"

mv -f "$netlist" "$outdir/$cell.spice.tmp"
mv -f "$outdir/$cell.spice.tmp" "$outdir/$cell.spice"
echo "$outdir/$cell.spice"
