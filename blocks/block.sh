#!/bin/bash
# blocks/block.sh STEP DIR : one step of building and checking a block into DIR (a folder under build/).
# Steps, in order: verilog route merge extract schematic rc; checks: drc_magic drc_klayout lvs sim sta,
# rc_check (the RC netlist's connectivity against the schematic, its capacitance against the extraction's,
# tests/rc_check.tcl), spice_<corner> (ngspice on the RC extraction), osc_<corner> (its ring periods vs
# OpenSTA's), div_<corner> (the dividers' first stages at f/2, f/4).
# env: BLOCKDIR (blocks/ro_div)  LEF (our cell LEF)  CELLDIR (build/cells)  CELLS (names)  LIB_TT LIB_SS
#      (Liberty; optional for route)  GDS_OVERRIDE (a folder whose cell GDS replace ours, for damaged cases)
#      LEFS_MERGE (LEF files the merge reads; default tech LEF + LEF)  MODELS (folder of <corner>.spice models)
# A failing step prints one line "error: ..." and exits non-zero; an input left missing by an earlier step is
# a failure.  Each step appends "step wall_seconds cpu_seconds" to DIR/times.txt (TIMES: another file, e.g.
# /dev/null for a damaged case run in the good block's folder).
set -u -o pipefail
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
die() { echo "error: $*"; exit 1; }
[ $# = 2 ] || die "usage: block.sh STEP DIR"
step=$1; dir=$(mkdir -p "$2" && cd "$2" && pwd)
: "${BLOCKDIR:=$root/blocks/ro_div}" "${CELLDIR:=$root/build/cells}" "${LEF:=$root/build/views/sky130_lp_sc_12t.lef}"
BLOCKDIR=$(cd "$BLOCKDIR" && pwd)
cfg() { tclsh <<< "source $BLOCKDIR/config.tcl; puts [expr {[dict get \$::BLOCK $1] $2}]"; }
top=$(cfg top "") || die "no block config in $BLOCKDIR"
tlef=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
need() { for f in "$@"; do [ -s "$f" ] || die "$step needs $f (an earlier step failed?)"; done; }
t0=$(date +%s.%N)
# the step's time is recorded whether it passes or fails
# CPU: the user + system time of the step's child processes (bash's `times`, second line), so that a step
# slowed down by a shared machine can be told from a slow step
# (`times` must run in this shell, not in a pipeline's subshell, to see its children)
cpu() { local f; f=$(mktemp); times > "$f"; CPU=$(tail -1 "$f" | tr ms '  ' | awk '{print 60 * ($1 + $3) + $2 + $4}'); rm -f "$f"; }
trap 'cpu; printf "%s %.1f %.1f\n" "$step" "$(echo "$(date +%s.%N) - $t0" | bc)" "$CPU" >> "${TIMES:-$dir/times.txt}"' EXIT
case $step in
verilog)
    : > "$dir/times.txt"
    tclsh "$BLOCKDIR/gen_verilog.tcl" "$root/cells/cells.list" "$dir/$top.v" || exit 1 ;;
route)
    need "$dir/$top.v" "$LEF"
    rm -rf "$dir/route"
    BLOCK=$BLOCKDIR VERILOG=$dir/$top.v OUT=$dir/route LEF=$LEF LIB=${LIB_TT:-} \
        openroad -exit -no_splash "$here/flow.tcl" 2>&1 | tee "$dir/route.log" \
        | grep -E '^(==|error|taps|hand|router|flow done)|ERROR|Number of violations|optimization iteration'
    grep -q '^flow done' "$dir/route.log" || die "the flow stopped (see $dir/route.log: $(grep -m1 -E 'ERROR|^error' "$dir/route.log"))"
    v=$(tclsh <<< "set f [open $dir/route/stats.tcl]; puts [dict get [read \$f] router_violations]")
    [ "$v" = 0 ] || die "the detailed router left $v violations ($dir/route/route_drc.rpt)" ;;
merge)
    need "$dir/route/$top.def"
    gds=$(for c in ${CELLS:?}; do f=$CELLDIR/$c/sky130_lp_sc_12t__$c.gds
        [ -n "${GDS_OVERRIDE:-}" ] && [ -f "$GDS_OVERRIDE/$(basename "$f")" ] && f=$GDS_OVERRIDE/$(basename "$f"); echo "$f"; done)
    rm -f "$dir/$top.gds"
    klayout -b -r "$here/platform/merge.py" -rd in_def="$dir/route/$top.def" -rd lefs="${LEFS_MERGE:-$tlef $LEF}" \
        -rd gds="$(echo $gds)" -rd top="$top" -rd out="$dir/$top.gds" || exit 1
    need "$dir/$top.gds" ;;
extract)
    need "$dir/$top.gds"
    rm -rf "$dir/mag"
    GDS=$dir/$top.gds TOP=$top OUT=$dir/mag "$root/tcl/magic.sh" "$here/platform/magic_block.tcl" > "$dir/extract.log" 2>&1
    grep -E '^(error|ports|devices)' "$dir/extract.log"
    grep -q '^error' "$dir/extract.log" && exit 1
    need "$dir/mag/$top.spice" "$dir/mag/$top.mag" ;;
schematic)
    need "$dir/route/${top}_pg.v"
    tclsh "$here/platform/v2spice.tcl" "$dir/route/${top}_pg.v" "$top" "$CELLDIR" "$dir/${top}_sch.spice" || exit 1 ;;
sim)
    need "$dir/route/$top.v"
    models=$(for c in ${CELLS:?}; do echo "$root/cells/${c%_*}/model.v"; done | sort -u)
    last=$(cfg ring_stages "- 1")
    iverilog -g2012 -DRI_LAST=ri_n$last -DRN_LAST=rn_n$last -o "$dir/tb.vvp" -s tb "$BLOCKDIR/tb.v" "$dir/route/$top.v" $models \
        || die "iverilog could not build the test bench"
    vvp -n "$dir/tb.vvp" | tee "$dir/sim.log"
    grep -q '^PASS' "$dir/sim.log" || die "simulation of the routed netlist failed ($dir/sim.log)" ;;
sta)
    need "$dir/route/$top.v" "$dir/route/$top.spef"
    for c in tt ss; do
        lib=${LIB_TT:-}; [ $c = ss ] && lib=${LIB_SS:-}
        need "${lib:-no $c Liberty}"
        BLOCK=$BLOCKDIR DIR=$dir TOP=$top CORNER=$c LIB=$lib sta -no_splash -exit "$BLOCKDIR/sta.tcl" > "$dir/sta_$c.log" 2>&1
        grep -E '^(error|Warning|sta done|.. ring)' "$dir/sta_$c.log"
        grep -q '^sta done' "$dir/sta_$c.log" || die "OpenSTA did not finish at $c ($dir/sta_$c.log)"
        grep -q '^error' "$dir/sta_$c.log" && exit 1
    done ;;
rc)
    need "$dir/$top.gds" "$dir/route/probes.txt"
    rm -rf "$dir/rc"
    GDS=$dir/$top.gds TOP=$top OUT=$dir/rc PROBES=$dir/route/probes.txt "$root/tcl/magic.sh" "$here/platform/magic_rc.tcl" > "$dir/rc.log" 2>&1
    grep -E '^(error|rc devices)' "$dir/rc.log"
    grep -q '^error' "$dir/rc.log" && exit 1
    need "$dir/rc/${top}_rc.spice" ;;
rc_check)
    need "$dir/rc/${top}_rc.spice" "$dir/rc/${top}_c.spice" "$dir/${top}_sch.spice"
    rm -f "$dir/rc/${top}_connect.spice"
    cap=$(tclsh "$root/tests/rc_check.tcl" "$dir/rc/${top}_rc.spice" "$dir/rc/${top}_c.spice" "$dir/${top}_sch.spice" \
        "$top" "$dir/rc/${top}_connect.spice"); caprc=$?
    # connectivity first: a short or an open also moves capacitance, and the cause is what the line must name
    need "$dir/rc/${top}_connect.spice"
    "$root/tests/lvs.sh" "$dir/rc/${top}_connect.spice" "$dir/${top}_sch.spice" "$top" > "$dir/rc_check.log" 2>&1 \
        || die "the RC netlist's connectivity differs from the schematic ($dir/rc_check.log)"
    grep -E '^LVS' "$dir/rc_check.log"
    echo "$cap"
    [ $caprc = 0 ] || exit 1 ;;
spice_*)
    c=${step#spice_}
    need "$dir/rc/${top}_rc.spice" "$dir/sta_$c.tcl" "${MODELS:?}/$c.spice"
    tclsh "$BLOCKDIR/osc.tcl" sim "$dir" "$c" "$MODELS/$c.spice" || exit 1 ;;
osc_*|div_*)
    c=${step#*_}
    need "$dir/spice_$c.tcl" "$dir/sta_$c.tcl"
    m=${step%_*}; [ "$m" = osc ] && m=freq
    tclsh "$BLOCKDIR/osc.tcl" "$m" "$dir" "$c" || exit 1 ;;
drc_magic)
    need "$dir/mag/$top.mag"
    "$root/tests/drc_magic.sh" "$dir/mag" "$top" || exit 1 ;;
drc_klayout)
    need "$dir/$top.gds"
    tclsh "$root/tests/drc_klayout.tcl" "$dir/$top.gds" "$top" "$dir/drc_klayout.lyrdb" || exit 1 ;;
lvs)
    need "$dir/mag/$top.spice" "$dir/${top}_sch.spice"
    "$root/tests/lvs.sh" "$dir/mag/$top.spice" "$dir/${top}_sch.spice" "$top" > "$dir/lvs.log" 2>&1; rc=$?
    grep -E '^(error|LVS|Final result)|Property errors' "$dir/lvs.log"
    [ $rc = 0 ] || exit 1 ;;
*) die "unknown step '$step'" ;;
esac
printf '%s done in %.1f s\n' "$step" "$(echo "$(date +%s.%N) - $t0" | bc)"
