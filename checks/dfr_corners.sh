#!/bin/bash
# dfr_corners.sh CELL NETLIST OUTDIR [verdict|full|fault] [pattern|reset|both]
# The reset/set flops (yafl__dfrtp_N, yafl__dfstp_N) at the 15 corners the
# kit checks flops at (tt ss ff sf fs x -40 25 125 C, 0.5 V):
#  pattern: checks/corner_deck.py on a thin wrapper subckt that ties RESET_B
#           (SET_B) to VPWR (inactive), so the deck sees CLK D Q and power;
#           verdict = every ladder clock up to the corner's target (tt 25 C
#           2 MHz, ss 25 C 500 kHz, ss -40 C 20 kHz, else 10 kHz), full =
#           the whole ladder up to the first failure.
#  reset:   checks/reset_deck.py (assertion, hold across edges, release and
#           recovery, recovery/removal sweeps) at the corner's target clock.
# Two ngspice runs at a time, each single-threaded.  Results: OUTDIR/<kind>/
# <model>_<temp>.res; a summary on stdout; exit 0 when every corner passes.
set -u
cell=$1; net=$(cd "$(dirname "$2")" && pwd)/$(basename "$2"); od=$3
mode=${4:-verdict}; what=${5:-both}
root=$(cd "$(dirname "$0")/.." && pwd)
case $cell in
    yafl__dfrtp_*) ctl=RESET_B; flag="" ;;
    yafl__dfstp_*) ctl=SET_B;   flag="--set" ;;
    *) echo "dfr_corners: $cell is not a reset/set flop" >&2; exit 2 ;;
esac
# planted fault (mode "fault"): the cell with its control tied to VPWR inside, so an
# assertion does nothing; the reset bench at tt 25 C must fail it (exit 0 = caught)
if [ "$mode" = fault ]; then
    mkdir -p "$od"; dead=$od/dead.spice
    ports=$(tr -s ' \t' ' ' < "$net" | sed -n "s/^\.subckt $cell //Ip" | head -1)
    [ -n "$ports" ] || { echo "dfr_corners: subckt $cell not in $net" >&2; exit 2; }
    { echo ".include $net"; echo ".subckt ${cell}_dead $ports"
      echo "Xd $(for p in $ports; do [ "$p" = "$ctl" ] && echo -n "VPWR " || echo -n "$p "; done)$cell"
      echo ".ends"; } >"$dead"
    DFR_CORNERS=tt:25 bash "$0" ${cell}_dead "$dead" "$od/run" verdict reset; rc=$?
    [ $rc = 1 ] && { echo "fault_dfr: caught ($ctl tied inactive inside the cell)"; exit 0; }
    [ $rc = 0 ] && { echo "fault_dfr: NOT caught"; exit 1; }
    exit 2
fi
mkdir -p "$od/pattern" "$od/reset"
# ---- the wrapper: ports in the cell's order, the control pin on VPWR
wrap=$od/pattern/wrap.spice
ports=$(tr -s ' \t' ' ' < "$net" | sed -n "s/^\.subckt $cell //Ip" | head -1)
[ -n "$ports" ] || { echo "dfr_corners: subckt $cell not in $net" >&2; exit 2; }
conn=$(for p in $ports; do [ "$p" = "$ctl" ] && echo -n "VPWR " || echo -n "$p "; done)
{ echo "* $cell with $ctl tied to VPWR (inactive), for checks/corner_deck.py"
  echo ".include $net"
  echo ".subckt ${cell}_w CLK D Q VGND VNB VPB VPWR"
  echo "Xd $conn $cell"
  echo ".ends"; } > "$wrap"

target() { case "$1_$2" in tt_25) echo 2e6;; ss_25) echo 5e5;; ss_-40) echo 2e4;; *) echo 1e4;; esac; }
export root cell net od mode wrap flag
export -f target
one() {
    m=$1 t=$2 kind=$3; T=$(target $m $t)
    if [ $kind = pattern ]; then
        V="--verdict $T"; [ "$mode" = full ] && V=""
        python3 $root/checks/corner_deck.py $V $wrap ${cell}_w $m $t 0.5 $root/tests/cases/pattern40.txt \
            $od/pattern/${m}_$t.sp $od/pattern/${m}_$t.res
    else
        python3 $root/checks/reset_deck.py $flag $net $cell $m $t 0.5 $T $od/reset/${m}_$t.sp $od/reset/${m}_$t.res
    fi && OMP_NUM_THREADS=1 ngspice -b $od/$kind/${m}_$t.sp > $od/$kind/${m}_$t.log 2>&1
}
export -f one
kinds=$([ "$what" = both ] && echo "pattern reset" || echo "$what")
# DFR_CORNERS="tt:25 ss:-40 ...": only these corners (CI re-runs a fixed set: tests/checks.d/flops.sh)
pairs=${DFR_CORNERS:-$(for m in tt ss ff sf fs; do for t in -40 25 125; do echo -n "$m:$t "; done; done)}
for k in $kinds; do for mt in $pairs; do echo "${mt%:*} ${mt#*:} $k"; done; done \
    | xargs -P 2 -n 3 bash -c 'one $0 $1 $2'
python3 - "$od" "$pairs" $kinds <<'PY'
import os, sys
od, pairs, kinds = sys.argv[1], sys.argv[2].split(), sys.argv[3:]
tg = {'tt_25': 2e6, 'ss_25': 5e5, 'ss_-40': 2e4}
bad = 0
for k in kinds:
    n = 0
    for mt in pairs:
            m, t = mt.split(':')
            f = os.path.join(od, k, '%s_%s.res' % (m, t))
            L = [l.split() for l in open(f) if l.strip()] if os.path.exists(f) else []
            done = any(l[0] == 'E' for l in L)
            if k == 'pattern':
                best = 0
                for l in L:
                    if l[0] == 'R':
                        if int(float(l[2])) + int(float(l[3])) == 0: best = float(l[1])
                        else: break
                S = [l for l in L if l[0] == 'S']
                okS = all(abs(float(l[2]) - 0.5 * int(l[3])) < 0.05 for l in S) and len(S) == 4
                ok = done and okS and best >= tg.get('%s_%s' % (m, t), 1e4)
                print('pattern %s %4s  highest clock %-8s static hold %s  %s' % (m, t, '%g' % best if best else 'none',
                      'ok' if okS else 'FAIL', 'ok' if ok else 'FAIL'))
            else:
                main = [l for l in L if l[0] in 'AHGC']
                fails = [l[0] + l[1] for l in main if l[-1] != '1']
                A = [float(l[2]) for l in L if l[0] == 'A']
                lim = [float(l[1]) for l in L if l[0] == 'L']
                def est(key):
                    e = None
                    for l in L:
                        if l[0] == key:
                            if l[2] == '1': e = float(l[1])
                            else: break
                    return '%g' % e if e is not None else 'none'
                ok = done and not fails and len(main) == 16
                print('reset   %s %4s  ctl->Q max %-9s (limit %s)  recovery %-7s removal %-7s %s' % (
                      m, t, '%.3g' % max(A) if A else '-', '%g' % lim[0] if lim else '-', est('V'), est('M'),
                      'ok' if ok else 'FAIL ' + ' '.join(fails)))
            n += ok
    print('%s: %d/%d corners pass' % (k, n, len(pairs)))
    bad += n != len(pairs)
sys.exit(1 if bad else 0)
PY
