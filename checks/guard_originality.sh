#!/bin/bash
# guard_originality.sh [--selftest | --report FILE] [CELL...] -- no YAFL cell
# may equal a sky130_fd_sc_hd cell on diff, poly, li1 and met1 (also mirrored).
# One KLayout run (checks/originality.py) over every built cell (default: all
# cells/yafl__*) against every kit cell, read in place from $PDK_ROOT.
#   --report FILE  also write the Markdown table (closest kit cell, XOR areas)
#   --selftest     kit cells offered as ours (read in place, mirrored in memory)
#                  must all be flagged: exit 0 = every copy caught
# Exit 0 pass, 1 a copy found (or a copy missed in --selftest), 2 tool/input failure.
set -u
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
: "${PDK_ROOT:?PDK_ROOT not set}"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
[ -s "$kit" ] || { echo "guard_originality: kit GDS $kit not found" >&2; exit 2; }
args=(-rd kit="$kit")
out=build/chk/guard_originality
case ${1:-} in
  --selftest) out=build/chk/guard_originality_selftest; args+=(-rd selftest=1); shift ;;
  --report)   out=build/guards; args+=(-rd report="$(pwd)/${2:?--report FILE}.tmp"); rep=$2; shift 2 ;;
esac
mkdir -p "$out"
if [[ ${args[*]} != *selftest* ]]; then
    cells=("$@")
    [ ${#cells[@]} -gt 0 ] || cells=($(cd cells && ls -d yafl__* 2>/dev/null | sort))
    [ ${#cells[@]} -gt 0 ] || { echo "guard_originality: no cells" >&2; exit 2; }
    for c in "${cells[@]}"; do
        [ -s build/cells/$c/$c.gds ] || { echo "guard_originality: build/cells/$c/$c.gds missing (run make)" >&2; exit 2; }
        echo "$c build/cells/$c/$c.gds - -"
    done > "$out/manifest"
    args+=(-rd manifest="$out/manifest")
fi
klayout -b -r checks/originality.py "${args[@]}" </dev/null >"$out/originality.log" 2>&1
st=$?
cat "$out/originality.log"
[ -n "${rep:-}" ] && [ -s "$rep.tmp" ] && mv "$rep.tmp" "$rep"
case $st in 0|1|2) exit $st ;; *) echo "guard_originality: KLayout failed (exit $st)"; exit 2 ;; esac
