#!/bin/bash
# guard_audit.sh [--selftest] [CELL...] -- layout/LEF/netlist audits of the built
# cells (default: every cells/yafl__*), in one KLayout run (checks/guard_audit.py
# names the rules).  Reads build/cells/<c>/<c>.{gds,lef} and build/ext/<c>/<c>.lvs.spice,
# or the manifest GA_MANIFEST ("cell gds lef lvs_spice" lines: damaged copies).
#   --selftest  damage copies (every fault on every cell the audit passes) and
#               require that each damage fails its rule (exit 0 = every damage caught)
# Exit 0 pass, 1 violation (or a missed damage), 2 input/tool failure.
set -u
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
mode=audit
[ "${1:-}" = --selftest ] && { mode=selftest; shift; }
if [ -n "${GA_MANIFEST:-}" ]; then
    [ -s "$GA_MANIFEST" ] || { echo "guard_audit: $GA_MANIFEST missing" >&2; exit 2; }
    man=$GA_MANIFEST; out=$(dirname "$man")/guard_audit; mkdir -p "$out"
else
    cells=("$@")
    [ ${#cells[@]} -gt 0 ] || cells=($(cd cells && ls -d yafl__* 2>/dev/null | sort))
    [ ${#cells[@]} -gt 0 ] || { echo "guard_audit: no cells" >&2; exit 2; }
    out=build/chk/guard_audit; [ $mode = selftest ] && out=build/chk/guard_audit_selftest
    rm -rf "$out"; mkdir -p "$out"
    man=$out/manifest
    for c in "${cells[@]}"; do
        for f in build/cells/$c/$c.gds build/cells/$c/$c.lef build/ext/$c/$c.lvs.spice; do
            [ -s "$f" ] || { echo "guard_audit: $f missing (run make)" >&2; exit 2; }
        done
        echo "$c build/cells/$c/$c.gds build/cells/$c/$c.lef build/ext/$c/$c.lvs.spice"
    done > "$man"
fi
args=(-rd manifest="$man" -rd rules_file=gen/yafl.tcl)
[ $mode = selftest ] && args+=(-rd selftest="$out/copies")
klayout -b -r checks/guard_audit.py "${args[@]}" </dev/null >"$out/audit.log" 2>&1
st=$?
cat "$out/audit.log"
case $st in
  0|1|2) exit $st ;;
  *) echo "guard_audit: KLayout failed (exit $st)"; exit 2 ;;
esac
