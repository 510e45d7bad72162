#!/bin/sh
# drc_klayout.sh GDS TOP_CELL REPORT_LYRDB
# KLayout DRC with the PDK deck sky130A_mr.drc; exit 0 only with 0 items.
# The deck checks almost nothing unless feol/beol are set, and KLayout exits
# 0 even with violations, so the verdict comes from counting the lyrdb.
set -u
[ $# -eq 3 ] || { echo "usage: $0 GDS TOP_CELL REPORT_LYRDB" >&2; exit 2; }
gds=$1 top=$2 rep=$3
[ -f "$gds" ] || { echo "drc_klayout: $gds not found" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT not set}"
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
[ -f "$deck" ] || { echo "drc_klayout: deck $deck not found" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$(dirname "$rep")"
# the deck resolves a relative report path against the GDS folder: go absolute
absrep=$(cd "$(dirname "$rep")" && pwd)/$(basename "$rep")
tmp=$absrep.tmp.lyrdb
rm -f "$absrep" "$tmp"
klayout -b -r "$deck" -rd input="$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")" \
  -rd top_cell="$top" -rd report="$tmp" -rd feol=1 -rd beol=1 -rd offgrid=1 \
  -rd thr="${KLAYOUT_THREADS:-2}" </dev/null >"$absrep.log" 2>&1
st=$?
if [ $st -ne 0 ] || [ ! -s "$tmp" ] || grep -q "^ERROR" "$absrep.log"; then
    echo "drc_klayout: KLayout failed (exit $st), see $absrep.log" >&2
    grep "^ERROR" "$absrep.log" | head -5 >&2
    rm -f "$tmp"; exit 2
fi
mv "$tmp" "$absrep"
python3 "$here/lyrdb_count.py" "$absrep" >"$absrep.count"; st=$?
total=$(sed -n 's/^TOTAL //p' "$absrep.count")
echo "drc_klayout: $top: ${total:-?} item(s)  ($absrep)"
[ $st -eq 0 ] || sed -n '2,$p' "$absrep.count" | head -20
exit $st
