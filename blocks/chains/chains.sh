#!/bin/bash
# blocks/chains/chains.sh STEP DIR : the chains block's own steps, after blocks/block.sh verilog route merge
# extract schematic (BLOCKDIR=blocks/chains) into DIR.  Steps:
#   sim       iverilog on the routed netlist (DIR/route/chains.v) with the cells' models, the dynamic gates'
#             outputs delayed, the delay inverter's delay set by its S (blocks/chains/tb.v says why): every stage
#             of both chains and every capture, and the clock generator's taps
#   rc        Magic RC extraction of the merged GDS in a fresh process (blocks/platform/magic_rc.tcl; the supply
#             nets lumped), with the flow's probes (stage nets as ports, each stage's DYN as a named node):
#             DIR/rc/chains_rc.spice
#   describe  the block descriptions pipeline/chain.tcl chain_block reads: DIR/chains_dom.tcl, chains_ilp.tcl
#             (each chain cut out of DIR/rc/chains_rc_ideal.spice, the generator cut off; only DESCRIBE_FAMILIES)
#   tran      ngspice at tt on the RC netlist through those descriptions (blocks/chains/tran.tcl), each chain
#             (or only TRAN_FAMILIES) in its own process
# env: CELLDIR CELLS (as block.sh), MODELS (folder with tt.spice: the trimmed models, tests/sim.mk).
# A failing step prints one line "error: ..." and exits non-zero; its wall and CPU seconds are appended to
# DIR/times.txt (TIMES: another file).
set -u -o pipefail
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
die() { echo "error: $*"; exit 1; }
[ $# = 2 ] || die "usage: chains.sh STEP DIR"
step=$1; dir=$(mkdir -p "$2" && cd "$2" && pwd)
need() { for f in "$@"; do [ -s "$f" ] || die "$step needs $f (an earlier step failed?)"; done; }
t0=$(date +%s.%N)
# wall and CPU seconds, as blocks/block.sh records them
cpu() { local f; f=$(mktemp); times > "$f"; CPU=$(tail -1 "$f" | tr ms '  ' | awk '{print 60 * ($1 + $3) + $2 + $4}'); rm -f "$f"; }
trap 'cpu; printf "%s %.1f %.1f\n" "$step" "$(echo "$(date +%s.%N) - $t0" | bc)" "$CPU" >> "${TIMES:-$dir/times.txt}"' EXIT
case $step in
sim)
    need "$dir/route/chains.v"
    rm -rf "$dir/models"; mkdir -p "$dir/models"
    for c in ${CELLS:?}; do
        m=$root/cells/${c%_*}/model.v; [ -f "$m" ] || continue
        case $c in dom_*|ilp_*) sed -E 's/^(\s*)assign (X|Y) =/\1assign #(`GATE_DELAY) \2 =/' "$m" > "$dir/models/${c%_*}.v"
            grep -q 'GATE_DELAY' "$dir/models/${c%_*}.v" || die "no output assign to delay in $m" ;;
        # the delay inverter: its delay chosen by S (tb.v says why), else the line model has no taps
        dlyinv_*) sed -E 's/assign Y = ~A;/wire f, s; assign #(`DLY_FAST) f = ~A; assign #(`DLY_SLOW) s = ~A; assign Y = S ? s : f;/' \
                "$m" > "$dir/models/${c%_*}.v"
            grep -q 'DLY_SLOW' "$dir/models/${c%_*}.v" || die "no output assign to delay in $m" ;;
        *) cp "$m" "$dir/models/${c%_*}.v" ;;
        esac
    done
    gen=$(tclsh <<< "source $here/config.tcl; puts \$::CLKGEN") || die "cannot read $here/config.tcl"
    [ "$gen" = 1 ] && gen=-DCLKGEN || gen=
    iverilog -g2012 -DGATE_DELAY=0.1 -DDLY_FAST=0.010 -DDLY_SLOW=0.015 $gen -o "$dir/tb.vvp" -s tb "$here/tb.v" "$dir/route/chains.v" "$dir"/models/*.v \
        || die "iverilog could not build the test bench"
    vvp -n "$dir/tb.vvp" | tee "$dir/sim.log"
    grep -q '^PASS' "$dir/sim.log" || die "simulation of the routed netlist failed ($dir/sim.log)" ;;
rc)
    need "$dir/chains.gds" "$dir/route/probes.txt"
    rm -rf "$dir/rc"
    GDS=$dir/chains.gds TOP=chains OUT=$dir/rc PROBES=$dir/route/probes.txt "$root/tcl/magic.sh" \
        "$root/blocks/platform/magic_rc.tcl" > "$dir/rc.log" 2>&1
    grep -E '^(error|rc devices)' "$dir/rc.log"
    grep -q '^error' "$dir/rc.log" && exit 1
    need "$dir/rc/chains_rc.spice" ;;
describe)
    need "$dir/rc/chains_rc.spice" "$dir/chains_sch.spice"
    tclsh "$here/describe.tcl" "$dir/rc/chains_rc.spice" "$dir" ${DESCRIBE_FAMILIES:-} || exit 1 ;;
tran)
    for f in ${TRAN_FAMILIES:-dom ilp}; do need "$dir/chains_$f.tcl"; done
    need "${MODELS:?}/tt.spice"
    tclsh "$here/tran.tcl" "$dir" "$MODELS" ${TRAN_FAMILIES:-} || exit 1 ;;
*) die "unknown step '$step'" ;;
esac
printf '%s done in %.1f s\n' "$step" "$(echo "$(date +%s.%N) - $t0" | bc)"
