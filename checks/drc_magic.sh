#!/bin/sh
# drc_magic.sh TOP_MAG_DIR TOP_CELL REPORT [extra addpath dirs...]
# Magic drc(full) of TOP_CELL and its subcells; exit 0 only with 0 errors.
# Magic exits 0 whatever happens, so the verdict comes from the report.
set -u
[ $# -ge 3 ] || { echo "usage: $0 TOP_MAG_DIR TOP_CELL REPORT [addpath dirs...]" >&2; exit 2; }
dir=$1 cell=$2 rep=$3; shift 3
[ -f "$dir/$cell.mag" ] || { echo "drc_magic: $dir/$cell.mag not found" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT not set}"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$(dirname "$rep")"
rm -f "$rep"
log=$rep.log
DRC_DIR=$dir DRC_CELL=$cell DRC_REPORT=$rep DRC_PATHS="$*" \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$here/drc_magic.tcl" </dev/null >"$log" 2>&1
st=$?
# A subcell Magic cannot find becomes an empty cell and would pass DRC.
pat="couldn.t be (found|read)|not found|ERROR|^Error"
if [ $st -ne 0 ] || grep -qE "$pat" "$log"; then
    echo "drc_magic: $cell: Magic failed (exit $st) or reported a problem (see $log):" >&2
    grep -E "$pat" "$log" | head -5 >&2
    exit 2
fi
[ -s "$rep" ] || { echo "drc_magic: no report written (see $log)" >&2; exit 2; }
total=$(sed -n 's/^TOTAL //p' "$rep")
echo "drc_magic: $cell: $total error(s)  ($rep)"
[ "$total" = 0 ] || { sed -n '4,$p' "$rep" | head -20; exit 1; }
