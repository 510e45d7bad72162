#!/bin/bash
# flow.sh DESIGN VARIANT [LAST_STAGE] -- run ORFS (sky130hd, $FLOW_HOME) on
# block/DESIGN/config.mk from scratch, one stage at a time, timing each.
# Work folder build/block/DESIGN (ORFS WORK_HOME), FLOW_VARIANT=VARIANT; the
# variant's extra make arguments come from block/DESIGN/variants.txt.
# Writes build/block/DESIGN/VARIANT/{flow.log,times.txt,env.sh}; env.sh holds
# the YAFL_* settings and RESULTS_DIR for the sign-off scripts.
# LAST_STAGE (synth floorplan place cts route finish; default finish) stops early.
# Exit 0 = flow done; 2 = flow failed (tool or input), with the log's tail.
set -u
d=${1:?design} v=${2:?variant} last=${3:-finish}
root=$(cd "$(dirname "$0")/../.." && pwd); cd "$root"
: "${FLOW_HOME:?FLOW_HOME not set (OpenROAD-flow-scripts flow folder)}"
export TMPDIR=/tmp PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cfg=$root/block/$d/config.mk
[ -f "$cfg" ] || { echo "flow.sh: no $cfg" >&2; exit 2; }
line=$(awk -v v="$v" '$1 == v' "block/$d/variants.txt" 2>/dev/null)
[ -n "$line" ] || { echo "flow.sh: no variant $v in block/$d/variants.txt" >&2; exit 2; }
args=${line#"$v"}
W=$root/build/block/$d
out=$W/$v
mkdir -p "$out"
# ORFS is run serially (-j1, and without the MAKEFLAGS/MFLAGS of a calling make):
# its Makefile has no rule for side outputs such as 2_1_floorplan.sdc (written by
# the 2_1_floorplan.odb recipe), so under an inherited -jN jobserver, `make
# floorplan` reaches 2_floorplan.sdc before that file exists and stops with "No
# rule to make target .../2_1_floorplan.sdc".  A serial make never asks for it
# before the .odb step that writes it.  Tool parallelism comes from NUM_CORES.
orfs() { env -u MAKEFLAGS -u MFLAGS -u GNUMAKEFLAGS make -j1 -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$cfg" WORK_HOME="$W" FLOW_VARIANT="$v" \
              NUM_CORES="${NUM_CORES:-2}" $args "$@"; }
orfs clean_all >/dev/null 2>&1
: > "$out/flow.log"
: > "$out/times.txt.tmp"
total=0
for st in synth floorplan place cts route finish; do
    t0=$(date +%s.%N)
    orfs "$st" >>"$out/flow.log" 2>&1; rc=$?
    t1=$(date +%s.%N)
    dt=$(awk -v a="$t0" -v b="$t1" 'BEGIN{printf "%.1f", b-a}')
    total=$(awk -v a="$total" -v b="$dt" 'BEGIN{printf "%.1f", a+b}')
    printf '%-10s %7s s\n' "$st" "$dt" >>"$out/times.txt.tmp"
    if [ $rc -ne 0 ]; then
        printf '%-10s %7s s  (FAILED)\n' total "$total" >>"$out/times.txt.tmp"
        mv "$out/times.txt.tmp" "$out/times.txt"
        grep -E "ERROR|Error" "$out/flow.log" | grep -v "ODB-0383" | tail -8
        echo "flow.sh: $d/$v failed at $st (see $out/flow.log)"; exit 2
    fi
    [ "$st" = "$last" ] && break
done
printf '%-10s %7s s\n' total "$total" >>"$out/times.txt.tmp"
mv "$out/times.txt.tmp" "$out/times.txt"
{
    for k in RESULTS_DIR REPORTS_DIR LOG_DIR DESIGN_NAME YAFL_ISLAND_RE YAFL_HIGH_RE \
             YAFL_ISLAND_AREA YAFL_SCRIPTS YAFL_NOLIB YAFL_USED ADDITIONAL_LIBS; do
        val=$(orfs -s print-$k 2>/dev/null | sed -n "s/^$k: *//p")
        printf 'export %s=%q\n' "$k" "$val"
    done
    echo "export FLOW_STAGE_LAST=$st"
} >"$out/env.sh"
cat "$out/times.txt"
