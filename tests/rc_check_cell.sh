#!/bin/bash
# tests/rc_check_cell.sh RC_SPICE CELLDIR CELL : the checks of tests/rc_check.tcl on one cell's RC netlist
# (tcl/extract_rc.tcl): its connectivity, resistors collapsed, matches the hand-written CDL (netgen), and each
# net's capacitance equals the plain extraction's (CELLDIR/rc/<name>_c.spice).  RC_SPICE is normally
# CELLDIR/<name>.rc.spice; a damaged case passes another.
set -u
die() { echo "error: $*"; exit 1; }
[ $# = 3 ] || die "usage: rc_check_cell.sh RC_SPICE CELLDIR CELL"
rc=$1; dir=$2; name=sky130_lp_sc_12t__$3
root=$(cd "$(dirname "$0")/.." && pwd)
for f in "$rc" "$dir/rc/${name}_c.spice" "$dir/$name.cdl"; do [ -s "$f" ] || die "no $f"; done
out=$(mktemp -d); trap 'rm -rf "$out"' EXIT
cap=$(tclsh "$root/tests/rc_check.tcl" "$rc" "$dir/rc/${name}_c.spice" "$dir/$name.cdl" "$name" "$out/connect.spice"); caprc=$?
[ -s "$out/connect.spice" ] || { echo "$cap"; die "no connectivity netlist written"; }
"$root/tests/lvs.sh" "$out/connect.spice" "$dir/$name.cdl" "$name" > "$out/lvs.log" 2>&1 \
    || { grep -m3 -E '^(error|LVS)' "$out/lvs.log"; die "$3: the RC netlist's connectivity differs from the CDL"; }
echo "$cap"
[ $caprc = 0 ]
