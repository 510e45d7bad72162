#!/bin/bash
# pinaccess.sh -- can a router reach every signal pin of every cell?  Two checks of
# the built LEFs (build/cells/<c>/<c>.lef):
#   check [CELL...]   OpenROAD's pin access (checks/pinaccess.tcl: the detailed router's
#                     own search, each cell in four orientations on the sky130hd tracks)
#                     finds an access point on every signal pin (no DRT-0073); and every
#                     li-met1 contact of the GDS is in the LEF as an mcon rectangle (a
#                     router that does not see the cell's mcons drops its own 0.055 um
#                     beside one: mcon.2; gen/yafl.tcl lef_add_mcon)
#   fault_drt         isolo_1's LEF with a met1 OBS over its SLEEP pin (as the first SB
#                     route had): check must report SLEEP without access
#   fault_mcon        xor2_1's LEF with one mcon rectangle dropped: check must fail
# Exit 0 pass (fault: caught), 1 fail, 2 input/tool failure.
set -u
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root" || exit 2
B=build; out=$B/chk/pinaccess_${1:-check}; rm -rf "$out"; mkdir -p "$out"
kind=${1:-check}; shift || true

# drt DIR LEF... : pin access of the LEFs' cells; prints the pins without access
drt() {
    local dir=$1; shift
    local cells; cells=$(for l in "$@"; do awk '$1=="MACRO"{print $2}' "$l"; done | tr '\n' ' ')
    PA_LEFS="$*" PA_CELLS="$cells" openroad -no_init -no_splash -exit checks/pinaccess.tcl \
        >"$dir/openroad.log" 2>&1 </dev/null
    grep -q "^pinaccess: .* instances done" "$dir/openroad.log" \
        || { echo "pinaccess: OpenROAD did not finish (see $dir/openroad.log)"; tail -3 "$dir/openroad.log"; return 2; }
    grep -q "Complete pin access" "$dir/openroad.log" || grep -q "DRT-0073" "$dir/openroad.log" \
        || { echo "pinaccess: no pin access result (see $dir/openroad.log)"; return 2; }
    sed -n 's/.*DRT-0073\] No access point for i[0-9]*_\([^/]*\)\/\([^ ]*\) .*/\1 \2/p' "$dir/openroad.log" | sort -u
}
# mcons CELL LEF: 0 when the LEF lists exactly the GDS's li-met1 contacts (67/44)
mcons() {
    local c=$1 lef=$2 g l
    g=$(python3 -c 'import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.top_cell()
print(sum(1 for _ in top.begin_shapes_rec(ly.layer(67, 44))))' "$B/cells/$c/$c.gds") || return 2
    l=$(awk '$1=="LAYER"{m=($2=="mcon")} m && $1=="RECT"' "$lef" | sort -u | wc -l)
    [ "$g" = "$l" ] && return 0
    echo "pinaccess: $c: GDS has $g mcon, LEF $lef lists $l"; return 1
}
cellsof() { if [ $# -gt 0 ]; then echo "$@"; else (cd cells && ls -d yafl__* | sort | tr '\n' ' '); fi; }

case $kind in
  check)
    lefs=(); for c in $(cellsof "$@"); do
        [ -s "$B/cells/$c/$c.lef" ] || { echo "pinaccess: $B/cells/$c/$c.lef missing (make cells)"; exit 2; }
        lefs+=("$B/cells/$c/$c.lef"); done
    bad=$(drt "$out" "${lefs[@]}"); rc=$?; [ $rc = 2 ] && { echo "$bad"; exit 2; }
    fail=0
    if [ -n "$bad" ]; then echo "$bad" | sed 's/^/pinaccess: no access point: /'; fail=1; fi
    for c in $(cellsof "$@"); do mcons "$c" "$B/cells/$c/$c.lef" || fail=1; done
    [ $fail = 0 ] && echo "pinaccess: every signal pin of ${#lefs[@]} cells reachable in 4 orientations; LEF mcons = GDS mcons"
    exit $fail ;;
  fault_drt)
    c=yafl__isolo_1; lef=$B/cells/$c/$c.lef
    box=$(awk '/PIN SLEEP/{p=1} p&&/LAYER li1/{l=1} p&&l&&/RECT/{print $2, $3, $4, $5; exit}' "$lef")
    [ -n "$box" ] || { echo "no SLEEP li1 rect in $lef"; exit 2; }
    awk -v b="$box" 'BEGIN{split(b, v, " ")}
        /^  OBS/{print; print "      LAYER met1 ;"
                 printf "        RECT %.3f %.3f %.3f %.3f ;\n", v[1], v[2]-0.03, v[3], v[4]+0.03; next} {print}' \
        "$lef" >"$out/$c.lef"
    bad=$(drt "$out" "$out/$c.lef"); rc=$?; [ $rc = 2 ] && { echo "$bad"; exit 2; }
    echo "$bad" | grep -q "^$c SLEEP$" && { echo "fault_drt: caught ($bad)"; exit 0; }
    echo "fault_drt: NOT caught (planted met1 OBS over SLEEP at $box)"; exit 1 ;;
  fault_mcon)
    c=yafl__xor2_1; lef=$B/cells/$c/$c.lef
    awk '$1=="LAYER"{m=($2=="mcon")} m && $1=="RECT" && !done {done=1; next} {print}' "$lef" >"$out/$c.lef"
    mcons "$c" "$out/$c.lef" && { echo "fault_mcon: NOT caught"; exit 1; }
    echo "fault_mcon: caught"; exit 0 ;;
  *) echo "pinaccess.sh: unknown kind $kind" >&2; exit 2 ;;
esac
