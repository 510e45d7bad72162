#!/bin/sh
# lvs.sh LAYOUT_SPICE REF_SPICE CELL OUTDIR
# netgen LVS of the extracted netlist against the hand-written reference.
# Pass only on "Final result: Circuits match uniquely." with no property
# errors: netgen exits 0 whatever the result, and a wrong W or L still ends
# in "match uniquely" plus a property-error report.
set -u
[ $# -eq 4 ] || { echo "usage: $0 LAYOUT_SPICE REF_SPICE CELL OUTDIR" >&2; exit 2; }
lay=$1 ref=$2 cell=$3 out=$4
for f in "$lay" "$ref"; do [ -s "$f" ] || { echo "lvs: $f missing or empty" >&2; exit 2; }; done
: "${PDK_ROOT:?PDK_ROOT not set}"
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
mkdir -p "$out"
# netgen refuses a .cdl extension ("don't know type of file"): copy, don't rename
cp "$ref" "$out/$cell.ref.spice.tmp" && mv "$out/$cell.ref.spice.tmp" "$out/$cell.ref.spice"
rep=$out/$cell.lvs.out
rm -f "$rep" "$rep.tmp"
netgen -batch lvs "$lay $cell" "$out/$cell.ref.spice $cell" "$setup" "$rep.tmp" \
  </dev/null >"$out/$cell.netgen.log" 2>&1
[ -s "$rep.tmp" ] || { echo "lvs: netgen wrote no report, see $out/$cell.netgen.log" >&2; exit 2; }
mv "$rep.tmp" "$rep"
# a missing subckt makes netgen compare an empty cell: refuse that too
# (property errors are judged from the report below)
bad=$(grep -iE "no such|cannot|can't|unable|error" "$out/$cell.netgen.log" | grep -viE "property error")
if [ -n "$bad" ]; then
    echo "lvs: $cell: FAIL, netgen complained, see $out/$cell.netgen.log" >&2
    echo "$bad" | head -5 >&2
    exit 1
fi
if grep -q "^Final result: Circuits match uniquely\." "$rep" \
   && ! grep -qiE "property errors|property mismatch|mismatched propert" "$rep"; then
    echo "lvs: $cell: PASS (circuits match uniquely, no property errors)  ($rep)"
    exit 0
fi
echo "lvs: $cell: FAIL  ($rep)"
grep -E "^Final result|property errors|Netlists do not match|Cell pin lists|Number of (devices|nets)" "$rep" | sort -u | head -8
exit 1
