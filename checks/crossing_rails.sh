#!/bin/sh
# crossing_rails.sh REPORT MAGDIR CELL [MAGDIR CELL ...]
# No shape of a shifter's VDDL net may touch a shared rail (VPWR/VGND met1
# or li): checks/crossing_rails.tcl walks the net from the VDDL label in
# Magic.  One Magic run for all cells given.  Exit 0 clean, 1 a VDDL shape
# touches a rail, 2 tool or input failure (Magic exits 0 whatever happens,
# so the verdict comes from the report).
set -u
[ $# -ge 3 ] && [ $(( ($# - 1) % 2 )) -eq 0 ] || { echo "usage: $0 REPORT MAGDIR CELL [MAGDIR CELL ...]" >&2; exit 2; }
rep=$1; shift
: "${PDK_ROOT:?PDK_ROOT not set}"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$(dirname "$rep")"
rep=$(cd "$(dirname "$rep")" && pwd)/$(basename "$rep")
rm -f "$rep"
ncell=$(( $# / 2 ))
CR_PAIRS="$*" CR_REPORT=$rep \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$here/crossing_rails.tcl" </dev/null >"$rep.log" 2>&1
st=$?
if [ $st -ne 0 ] || [ ! -s "$rep" ] || grep -qE "ERROR|couldn.t be (found|read)" "$rep.log"; then
    echo "crossing_rails: Magic failed (exit $st), see $rep.log" >&2
    grep -E "ERROR|couldn.t be (found|read)" "$rep.log" | head -5 >&2
    exit 2
fi
[ "$(grep -c '^CELL ' "$rep")" -eq "$ncell" ] || { echo "crossing_rails: report incomplete ($rep)" >&2; exit 2; }
awk '/^CELL /{ printf "crossing_rails: %s: %d of %d VDDL shapes touch a rail\n", $2, $4, $6; if ($4 > 0) bad = 1; next }
     { print } END { exit bad ? 1 : 0 }' "$rep"
