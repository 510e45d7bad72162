#!/bin/bash
# twin_check.sh KIND [ARGS] -- checks of reports/gates_twins.md (make twins, mk/twins.mk).
#   report                 the committed report was made from today's inputs (its stamp:
#                          every netlist ours and the kit's, models, Verilog, CDL, LEF,
#                          the deck writer and the report script)
#   rerun CORNER GATE...   re-run the named gates (both ours and the twin; the fixed set of
#                          tests/checks.d/twins.sh) at CORNER in one ngspice session; every
#                          delay and leakage must equal the report's (each bench is its own
#                          circuit, so a subset gives the same numbers as the full run)
#   fault_stamp            a 10 Mohm leak from the output to VGND planted in a copy of the
#                          first compared gate's netlist must change today's stamp
#   fault_rerun            the same leaky copy, re-run at tt, must differ from the report
# Exit 0 pass (fault_*: fault caught), 1 fail, 2 tool or input failure.
set -u
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
kind=${1:?usage: twin_check.sh KIND [ARGS]}
REPORT=reports/gates_twins.md
out=build/chk/twins_$kind${2:+_$2}
rm -rf "$out"; mkdir -p "$out"
cells=$(cd cells && ls -d yafl__* | sort)
[ -r $REPORT ] || { echo "twin_check: $REPORT missing (make twins)"; exit 2; }
was=$(sed -n 's/^inputs: sha256 //p' $REPORT)
pairs=$(python3 checks/twin_deck.py map $cells | awk '$2 != "-" {print $1}') || exit 2
[ -n "$pairs" ] || { echo "twin_check: no gate with a kit twin"; exit 2; }

# run CORNER DIR SPEC...: one session, then compare with the report (exit of regen)
run() {
    local corner=$1 dir=$2; shift 2
    python3 checks/twin_deck.py deck "$corner" "$dir" "$@" || return 2
    OMP_NUM_THREADS=1 ngspice -b "$dir/deck.sp" >"$dir/ngspice.log" 2>&1
    grep -q '^E done' "$dir/results.txt" 2>/dev/null || { tail -5 "$dir/ngspice.log"; return 2; }
    python3 checks/twin_report.py regen "$dir/results.txt" $REPORT
}
# plant: a copy of the first compared gate's R+C netlist with a 10 Mohm leak from its
# output to VGND (50 nA at 0.5 V: 1000x our gates' leakage at tt)
plant() {
    fc=$(echo "$pairs" | head -1)
    o=$(awk '/^\*\.PININFO/ {for (i = 2; i <= NF; i++) if ($i ~ /:O$/) {sub(/:O$/, "", $i); print $i}}' cells/$fc/$fc.cdl)
    net=build/ext/$fc/$fc.pex.spice
    [ -n "$o" ] && grep -qi '^\.ends' "$net" || return 2
    awk -v o="$o" 'tolower($1)==".ends" && !d { print "Rplanted_leak " o " VGND 1e7"; d=1 } { print }' "$net" >"$out/leak.spice"
    grep -q Rplanted_leak "$out/leak.spice" || return 2
    echo "planted: Rplanted_leak $o VGND 1e7 in a copy of $net"
}

case $kind in
  report)
    now=$(python3 checks/twin_report.py stamp $cells) || exit 2
    echo "$REPORT inputs: ${was:-none}; today's: $now"
    [ "$was" = "$now" ] && echo "twin report up to date" || { echo "stale: run make twins"; exit 1; } ;;
  rerun)
    corner=${2:?corner}; shift 2
    [ $# -gt 0 ] || { echo "twin_check: rerun $corner names no gate"; exit 2; }
    python3 -c "import sys; sys.path.insert(0, 'checks'); import twin_deck as D; D.CORNER_ORDER.index('$corner')" \
        || { echo "twin_check: no corner $corner"; exit 2; }
    for g in "$@"; do
        echo "$pairs" | grep -qx "$g" || { echo "twin_check: $g is no compared gate (twin_deck.py map)"; exit 2; }
    done
    echo "re-run at $corner: $*"
    run "$corner" "$out/run" "$@" ;;
  fault_stamp)
    plant || exit 2
    now=$(python3 checks/twin_report.py stamp $cells) || exit 2
    bad=$(python3 checks/twin_report.py stamp-with "$fc=$out/leak.spice" $cells) || exit 2
    echo "today's stamp $now; with the planted netlist $bad"
    [ "$bad" != "$now" ] && echo "fault caught: the stamp changed" || { echo "fault missed"; exit 1; } ;;
  fault_rerun)
    plant || exit 2
    run tt "$out/run" "$fc=$out/leak.spice"; st=$?
    [ $st = 1 ] && echo "fault caught: the re-run differs from the report" && exit 0
    [ $st = 0 ] && { echo "fault missed: the re-run equals the report"; exit 1; }
    exit 2 ;;
  *) echo "twin_check: unknown kind $kind" >&2; exit 2 ;;
esac
