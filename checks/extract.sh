#!/bin/sh
# extract.sh MAGDIR CELL OUTDIR
# Writes OUTDIR/CELL.lvs.spice (ext2spice lvs, no parasitics) and
# OUTDIR/CELL.pex.spice (extresist R + C, ngspice format). Fails if a netlist
# is missing, has no devices, or its .subckt ports differ from the cell's
# port labels (Magic exits 0 whatever happens).
set -u
[ $# -eq 3 ] || { echo "usage: $0 MAGDIR CELL OUTDIR" >&2; exit 2; }
magdir=$(cd "$1" 2>/dev/null && pwd) || { echo "extract: no folder $1" >&2; exit 2; }
cell=$2 out=$3
[ -f "$magdir/$cell.mag" ] || { echo "extract: $magdir/$cell.mag not found" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT not set}"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out" && out=$(cd "$out" && pwd)
[ "$out" != "$magdir" ] || { echo "extract: OUTDIR must not be MAGDIR" >&2; exit 2; }
rm -f "$out/$cell.lvs.spice" "$out/$cell.pex.spice" "$out/$cell".*.spice.tmp
(cd "$out" && EX_MAGDIR=$magdir EX_CELL=$cell \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$here/extract.tcl" </dev/null >"$cell.extract.log" 2>&1)
st=$?
if [ $st -ne 0 ] || grep -qE "ERROR|^Error|couldn.t be (found|read)" "$out/$cell.extract.log"; then
    echo "extract: Magic failed (exit $st) or reported a problem, see $out/$cell.extract.log" >&2
    grep -E "ERROR|^Error|couldn.t be (found|read)" "$out/$cell.extract.log" | head -5 >&2
    exit 1
fi
# port labels of the cell: a label line followed by a "port N ..." line
ports=$(awk '/^[fr]?label /{n=$NF; next} /^port /{if(n!="")print n} {n=""}' \
        "$magdir/$cell.mag" | sort -u | tr '\n' ' ')
rc=0
for kind in lvs pex; do
    f=$out/$cell.$kind.spice.tmp
    if [ ! -s "$f" ]; then echo "extract: $cell.$kind.spice not written" >&2; rc=1; continue; fi
    # devices are subckt calls (X...) to sky130_fd_pr__* models
    ndev=$(grep -ciE '^x.* sky130_fd_pr__' "$f")
    sub=$(awk -v c="$cell" 'tolower($1)==".subckt" && $2==c {p=1; s=""; for(i=3;i<=NF;i++) s=s" "$i; next}
          p && /^\+/ {for(i=2;i<=NF;i++) s=s" "$i; next} p {print s; exit}' "$f" | tr ' ' '\n' | grep -v = | sort -u | tr '\n' ' ')
    nr=$(grep -cE '^R' "$f"); nc=$(grep -cE '^C' "$f")
    echo "extract: $cell.$kind.spice: $ndev devices, $nr R, $nc C; ports:$sub"
    [ "$ndev" -gt 0 ] || { echo "extract: $cell.$kind.spice has no devices" >&2; rc=1; }
    [ " $ports" = "$sub" ] || { echo "extract: $cell.$kind.spice ports '$sub' differ from labels '$ports'" >&2; rc=1; }
    [ $rc -eq 0 ] && mv "$f" "$out/$cell.$kind.spice"
done
[ $rc -eq 0 ] || rm -f "$out/$cell.lvs.spice" "$out/$cell.pex.spice" "$out/$cell".*.spice.tmp
exit $rc
