#!/bin/bash
# vmin_check.sh KIND -- checks of reports/vmin.md (issue 11); exit 0 pass, 1 fault, 2 input.
#   report        the table's input stamp equals today's (vmin_report.py stamp)
#   point CELL CORNER   the flop (CORNER tt25 or ssn40; the fixed pairs of
#                 tests/checks.d/vmin.sh) passes at the minimum supply the table states
#                 and fails 10 mV below
#   fault_report  a copy of the first flop's netlist with a 1 Mohm leak on its output:
#                 the stamp must differ
#   fault_point   the same leak: the re-run at the stated minimum must fail
set -u
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
kind=${1:?kind}
out=build/chk/vmin_$kind${2:+_$2_${3:-}}; rm -rf "$out"; mkdir -p "$out"
flops=$(cd cells && ls -d yafl__tspc* yafl__tgl* yafl__df* 2>/dev/null | sort)
comb=$(cd cells && ls -d yafl__clkinv_* yafl__clkbuf_* yafl__buf_* yafl__iso* yafl__lsup* 2>/dev/null | sort)
kit="sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputiso1p_1"
ref=sky130_fd_sc_hd__dfxtp_1
[ -s reports/vmin.md ] || { echo "no reports/vmin.md (make vmin)"; exit 2; }
# the kit gates' netlists (extracted in place; cheap)
make -s $(for k in $kit; do echo build/vmin/kit/$k.pex.spice; done) build/char/ref/ext/$ref.pex.spice || exit 2
stamp() { python3 checks/vmin_report.py stamp $flops $ref -- $comb -- $kit; }
point() {   # CELL CORNER NETLIST: 0 if it passes at the stated minimum and fails 10 mV below
    local m; m=$(python3 checks/vmin_report.py stated "$1" "$2" reports/vmin.md) || return 2
    [ "$m" != none ] || { echo "vmin: $1 works at no supply at $2 in the table: nothing to re-run"; return 0; }
    python3 checks/vmin.py point "$2" "$m" "$1" "$3"; local a=$?
    [ $a -le 1 ] || return 2
    local lo; lo=$(python3 -c "print('%.2f' % ($m - 0.01))")
    python3 checks/vmin.py point "$2" "$lo" "$1" "$3"; local b=$?
    [ $b -le 1 ] || return 2
    [ $a = 0 ] && [ $b = 1 ] && { echo "vmin: $1 at $2 reproduces its minimum supply $m V"; return 0; }
    echo "vmin: $1 at $2: the table says $m V; re-run: $m V $([ $a = 0 ] && echo pass || echo fail), $lo V $([ $b = 0 ] && echo pass || echo fail)"
    return 1
}
leaky() {   # the first flop's netlist with a 1 Mohm leak from Q to ground (0.3 uA at 0.3 V: more than the output stage gives there)
    local c; c=$(echo $flops | tr ' ' '\n' | head -1)
    awk 'tolower($1)==".ends" && !d { print "Rplanted_leak Q VGND 1e6"; d=1 } { print }' build/ext/$c/$c.pex.spice >"$out/leak.spice"
    grep -q Rplanted_leak "$out/leak.spice" || return 2
    echo $c
}
expect1() { "$@"; local st=$?; [ $st = 1 ] && { echo "fault caught"; return 0; }; echo "fault NOT caught (exit $st)"; return 1; }
case $kind in
  report) now=$(stamp) || exit 2; was=$(sed -n 's/^inputs: sha256 //p' reports/vmin.md)
          echo "reports/vmin.md inputs: ${was:-none}; today's: $now"
          [ "$was" = "$now" ] && echo "vmin table up to date" || { echo "stale: run make vmin"; exit 1; } ;;
  point)  c=${2:?usage: vmin_check.sh point CELL tt25|ssn40} k=${3:?usage: vmin_check.sh point CELL tt25|ssn40}
          case " $(echo $flops) " in *" $c "*) ;; *) echo "vmin_point: $c is no flop of cells/"; exit 2 ;; esac
          case $k in tt25|ssn40) ;; *) echo "vmin_point: corner $k is not tt25 or ssn40"; exit 2 ;; esac
          echo "vmin_point: $c $k"
          point "$c" "$k" build/ext/$c/$c.pex.spice ;;
  fault_report)
          c=$(leaky) || exit 2
          now=$(stamp) || exit 2
          # the same stamp over the damaged copy in place of the cell's netlist
          mkdir -p "$out/root/build/ext/$c"; cp "$out/leak.spice" "$out/root/build/ext/$c/$c.pex.spice"
          dam=$(cd "$out/root" && for f in checks char tests build/models build/vmin build/char; do mkdir -p $(dirname $f); ln -sf "$root/$f" $f; done
                for x in $flops $comb; do [ $x = $c ] || { mkdir -p build/ext/$x; ln -sf "$root/build/ext/$x/$x.pex.spice" build/ext/$x/; }; done
                python3 checks/vmin_report.py stamp $flops $ref -- $comb -- $kit) || exit 2
          [ "$now" != "$dam" ] && { echo "fault caught: the stamp follows the netlist"; exit 0; }
          echo "fault NOT caught: the damaged netlist gives the same stamp"; exit 1 ;;
  fault_point)
          c=$(leaky) || exit 2
          expect1 point $c tt25 "$out/leak.spice" ;;
  *) echo "vmin_check: unknown kind $kind"; exit 2 ;;
esac
