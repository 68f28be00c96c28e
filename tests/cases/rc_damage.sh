#!/bin/bash
# tests/cases/rc_damage.sh KIND DIR TOP OUT : a damaged copy of block DIR's RC netlist in OUT/rc/ (with the
# extraction's capacitors and the schematic beside it, as blocks/block.sh rc_check reads them).  KIND:
#   short  a resistor joining the block's first two signal pins
#   open   the first device's gate cut off its net
#   magic  Magic's own extresist writing (DIR/rc/TOP_r.spice: its coupling capacitors counted twice or grounded)
set -u
kind=$1; dir=$2; top=$3; out=$4
rc=$dir/rc/${top}_rc.spice
for f in "$rc" "$dir/rc/${top}_c.spice" "$dir/${top}_sch.spice"; do [ -s "$f" ] || { echo "error: no $f"; exit 1; }; done
rm -rf "$out"; mkdir -p "$out/rc"
ln -s "$dir/rc/${top}_c.spice" "$out/rc/${top}_c.spice"; ln -s "$dir/${top}_sch.spice" "$out/${top}_sch.spice"
case $kind in
short) read -r a b < <(awk '/^\.subckt/ { n = 0; for (i = 3; i <= NF; i++) if ($i != "VGND" && $i != "VPWR" && n < 2) { p[n++] = $i }
           print p[0], p[1]; exit }' "$rc")
       sed "s/^\.ends/Rdamage $a $b 1\n.ends/" "$rc" > "$out/rc/${top}_rc.spice" ;;
open)  awk '/^X/ && !done { $3 = "rc_damage_cut"; done = 1 } { print }' "$rc" > "$out/rc/${top}_rc.spice" ;;
magic) cp "$dir/rc/${top}_r.spice" "$out/rc/${top}_rc.spice" ;;
*) echo "error: unknown damage '$kind'"; exit 1 ;;
esac
cmp -s "$rc" "$out/rc/${top}_rc.spice" && { echo "error: the $kind damage changed nothing"; rm -f "$out/rc/${top}_rc.spice"; exit 1; }
echo "damaged ($kind): $out/rc/${top}_rc.spice"
