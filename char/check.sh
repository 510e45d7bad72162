#!/bin/bash
# char/check.sh KIND ARGS -- checks of the characterisation views; exit 0 pass,
# 1 fault found, 2 tool or input failure.  `make char` must have run.
#   sta CORNER [LIB]        OpenSTA and OpenROAD read LIB (default: the committed
#                           lib/yafl__CORNER_025C_0v50.lib) without a warning, and
#                           OpenSTA times a path through every cell of it
#   resim CORNER [LIB [CELL]]  the arc each cell's bench re-simulated between table
#                           indices lies within 10 % of LIB's interpolation (every
#                           cell with results in build/char, or CELL)
#   spot CORNER [LIB [CELL...]]  no full characterisation needed: each cell's checked
#                           arc (CLK->Q of a flop, the first input's otherwise) re-simulated
#                           at the re-simulation point alone, one ngspice per cell (JOBS
#                           at a time, default 2, at most 3), within 10 % of LIB's
#                           interpolation (every cell of LIB with an input, or CELL...)
#   stamps                  every committed Liberty group, Liberty file, datasheet, timing
#                           view and the comparison report carries today's input stamp
#   rechar CELL:CORNER...   each pair re-characterised (make) must give its committed
#                           Liberty group byte for byte; a cell whose every corner is in
#                           build/char also its timing view and datasheet
#   resim_pair CELL:CORNER...  each pair's re-simulated arc within 10 % of the committed
#                           table (the pairs are the fixed set of tests/checks.d/char.sh)
#   regen [VIEWS]           committed views equal regenerated ones (dates aside)
#   specify [FILE]          every timing view compiles (iverilog -gspecify); in FILE
#                           (default: the first flop's) CLK->Q shows its typ delay
#   mpw [LIB...]            every clock pin of every LIB (default: lib/*.lib) has a
#                           min_pulse_width group with positive high and low widths
#   async [LIB...]          every reset/set flop of every LIB (default: lib/*.lib): its
#                           control's clear/preset arc on Q, recovery_rising, removal_rising,
#                           min_pulse_width low, internal power and leakage states
#   pdf [LIB...]            every output pin of every cell of every LIB (default: the
#                           committed lib/yafl__*.lib) has a power_down_function naming
#                           its cell's primary supplies
#   hl [LIB...]             every isolation clamp of every LIB (default: lib/yafl__*.lib)
#                           is the HL down-shift into the island: is_level_shifter,
#                           level_shifter_type HL, the voltage ranges of char/plan.py, its
#                           data pin level_shifter_data_pin with input_signal_level VPWRH,
#                           tabulated on the 1.8 V slew axis
set -u
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
kind=${1:?kind}; shift
B=build
CHAR=${CHAR_DIR:-$B/char}
lib_of() { echo "lib/$(cd char && python3 -c "import plan; print(plan.CORNERS['$1']['lib'])").lib"; }

case $kind in
  sta)
    corner=${1:?corner}; lib=${2:-$(lib_of "$corner")}
    out=$B/chk/char_sta_$corner${2:+_alt}; rm -rf "$out"; mkdir -p "$out"
    [ -r "$lib" ] || { echo "no $lib"; exit 2; }
    python3 char/check.py stanet "$lib" "$out/top.v" "$out/top.sdc" >"$out/pins" || exit 2
    { echo "read_liberty $lib"; echo "read_verilog $out/top.v"; echo "link_design chartop"
      echo "read_sdc $out/top.sdc"
      while read -r p; do echo "puts \"== $p\""; echo "report_checks -through [get_pins $p] -format end"; done <"$out/pins"
      echo "exit"; } >"$out/sta.tcl"
    sta -no_splash "$out/sta.tcl" >"$out/sta.log" 2>&1 || { echo "sta failed"; tail -5 "$out/sta.log"; exit 2; }
    printf 'read_liberty %s\nexit\n' "$lib" >"$out/or.tcl"
    openroad -no_init -exit "$out/or.tcl" >"$out/or.log" 2>&1 || { echo "openroad failed"; tail -5 "$out/or.log"; exit 2; }
    st=0
    if grep -iE "warning|error" "$out/sta.log" "$out/or.log"; then echo "FAIL: warnings reading $lib"; st=1; fi
    # every cell timed: each '== pin' section holds a slack line
    untimed=$(awk '/^== /{if (p != "" && !s) print p; p=$2; s=0; next} /slack|MET|VIOLATED/{s=1} END{if (p != "" && !s) print p}' "$out/sta.log")
    if [ -n "$untimed" ]; then echo "FAIL: no timed path through: $untimed"; st=1; fi
    echo "sta $corner: $(wc -l <"$out/pins") cells timed, $(grep -ciE 'warning|error' "$out/sta.log" "$out/or.log" | awk -F: '{s+=$2} END{print s+0}') warnings"
    exit $st ;;
  mpw)
    [ $# -gt 0 ] || set -- lib/yafl__*.lib
    python3 char/check.py mpw "$@" ;;
  async)
    [ $# -gt 0 ] || set -- lib/yafl__*.lib
    python3 char/check.py async_ "$@" ;;
  pdf)
    [ $# -gt 0 ] || set -- lib/yafl__*.lib
    python3 char/check.py pdf "$@" ;;
  hl)
    [ $# -gt 0 ] || set -- lib/yafl__*.lib
    python3 char/check.py hl "$@" ;;
  resim)
    corner=${1:?corner}; lib=${2:-$(lib_of "$corner")}
    python3 char/check.py resim "$lib" "$CHAR" "$corner" ${3:-} ;;
  spot)
    corner=${1:?corner}; lib=${2:-$(lib_of "$corner")}
    # SPOT_OUT: the planted fault's runs keep apart from a plain run's folder
    out=${SPOT_OUT:-$B/chk/char_spot_$corner${2:+_alt}}; shift; [ $# -gt 0 ] && shift
    rm -rf "$out"; mkdir -p "$out"
    [ -r "$lib" ] || { echo "no $lib"; exit 2; }
    python3 char/spot.py run "$corner" "$lib" "$out" "${JOBS:-2}" "$@" ;;
  regen)
    python3 char/check.py regen "${1:-$CHAR/views}" "$root" ;;
  stamps)
    python3 char/check.py stamps "$root" ;;
  rechar|resim_pair)
    # the fixed cell:corner pairs of tests/checks.d/char.sh, re-characterised (make; the
    # results are shared by the two kinds, made once under a lock):
    #   rechar      each pair's Liberty group equals the committed one byte for byte
    #   resim_pair  each pair's re-simulated arc lies within 10 % of the committed table
    [ $# -gt 0 ] || { echo "$kind: no cell:corner pair given"; exit 2; }
    for p in "$@"; do
        c=${p%%:*} k=${p#*:}
        [ -d cells/$c ] && [ -n "$(cd char && python3 -c "import plan; print(plan.CORNERS.get('$k', {}).get('lib', ''))")" ] \
            || { echo "$kind: $p is no cell:corner of the kit"; exit 2; }
        mkdir -p $CHAR/$k
        t0=$(date +%s)
        flock $CHAR/$k/.lock.$c make -s $CHAR/$k/$c/results.json || { echo "$kind: characterisation of $p failed"; exit 2; }
        echo "$kind: $p characterised (or found made) in $(( $(date +%s) - t0 )) s"
    done
    if [ $kind = rechar ]; then python3 char/check.py rechar --no-resim "$CHAR" "$@"
    else
        st=0
        for p in "$@"; do
            c=${p%%:*} k=${p#*:}
            python3 char/check.py resim "$(lib_of "$k")" "$CHAR" "$k" "$c"; r=$?
            [ $r -gt $st ] && st=$r
        done
        exit $st
    fi ;;
  specify)
    out=$B/chk/char_specify${1:+_alt}; rm -rf "$out"; mkdir -p "$out"
    views=$(ls cells/*/*.specify.v 2>/dev/null)
    [ -n "$views" ] || { echo "no timing views"; exit 2; }
    for v in $views; do
        iverilog -gspecify -o "$out/x.vvp" "$v" >"$out/iv.log" 2>&1 || { echo "FAIL: $v does not compile"; cat "$out/iv.log"; exit 1; }
    done
    flop=${1:-$(grep -l '\$setuphold' $views | head -1)}
    [ -n "$flop" ] || { echo "no flop timing view"; exit 2; }
    cell=$(sed -n 's/^module \([a-z0-9_]*\).*/\1/p' "$flop")
    # a reset/set flop: its control held inactive (high) in the test bench
    ctl=$(grep -oE '^ *input +(RESET_B|SET_B);' "$flop" | grep -oE 'RESET_B|SET_B' | head -1)
    tie=; [ -n "$ctl" ] && tie=", .$ctl(1'b1)"
    want=$(grep -o 'posedge CLK => .*' "$(ls cells/$cell/$cell.specify.v)" | sed 's/.*= (\([^:]*\):\([^:]*\):.*/\2/')
    [ -n "$want" ] || { echo "no CLK->Q delay in cells/$cell/$cell.specify.v"; exit 2; }
    cat >"$out/tb.v" <<EOF
\`timescale 1ns/1ps
module tb; reg CLK = 0, D = 1; wire Q; real t0;
$cell u (.Q(Q), .CLK(CLK), .D(D)$tie);
initial begin #1000 t0 = \$realtime; CLK = 1; @(Q); \$display("DELAY %.3f", \$realtime - t0); \$finish; end
initial #100000 begin \$display("DELAY none"); \$finish; end
endmodule
EOF
    iverilog -gspecify -o "$out/tb.vvp" "$flop" "$out/tb.v" >"$out/iv.log" 2>&1 || { cat "$out/iv.log"; exit 2; }
    got=$(vvp -n "$out/tb.vvp" | sed -n 's/^DELAY //p')
    echo "specify: $(echo $views | wc -w) views compile; $cell CLK->Q rise: $got ns in simulation, $want ns in the view"
    awk -v g="$got" -v w="$want" 'BEGIN{d=g-w; if (d<0) d=-d; exit !(g!="none" && d<0.002)}' || { echo "FAIL: delay not applied"; exit 1; } ;;
  fault)
    # planted faults: each damaged copy must make its check exit 1 (not 0, not 2)
    # stamp_root DIR: a copy of the tree for YAFL_STAMP_ROOT, with build/ext copied (a
    # stamp names each file by its real path: a link back into build/ renames them all)
    stamp_root() {
        mkdir -p "$1/build/char/ref" && cp -r cells lib reports char checks "$1/" && cp -r "$root/build/ext" "$1/build/" \
            && cp -r "$root/build/char/ref/ext" "$1/build/char/ref/" && ln -s "$root/build/models" "$1/build/"
    }
    sub=${1:?fault kind}; corner=${2:-tt}
    out=$B/chk/char_fault_$sub; rm -rf "$out"; mkdir -p "$out"
    lib=$(lib_of "$corner")
    case $sub in
      sta)      # a table names a template the library does not define
                sed '0,/("delay_[0-9a-f]*")/s//("delay_undefined")/' "$lib" >"$out/bad.lib"
                cmp -s "$lib" "$out/bad.lib" && { echo "could not plant"; exit 2; }
                bash "$0" sta "$corner" "$out/bad.lib" ;;
      resim)    # a flop's clk-to-Q delays halved (CELL, default the first flop without a
                # reset or set; its results made here under the rechar checks' lock)
                cell=${3:-$(awk -F'"' '/^  cell \(/{c=$2} /^    ff \(/{f=c; a=0} /^      (clear|preset) :/{a=1}
                                  /^      clocked_on :/{if (f != "" && !a) {print f; exit} f=""}' "$lib")}
                [ -n "$cell" ] || { echo "no flop in $lib"; exit 2; }
                mkdir -p $CHAR/$corner
                flock $CHAR/$corner/.lock.$cell make -s $CHAR/$corner/$cell/results.json || exit 2
                bash "$0" resim "$corner" "$lib" "$cell" >/dev/null || { echo "$lib fails resim itself for $cell"; exit 2; }
                python3 char/check.py halve "$lib" "$cell" "$out/bad.lib" || exit 2
                bash "$0" resim "$corner" "$out/bad.lib" "$cell" ;;
      spot)     # every cell's delays halved, all in one copy of the corner's file: the
                # clean file must pass first, then every cell must fail on the copy (a
                # cell that passes there, or a run that could not finish, is no catch)
                SPOT_OUT=$out/clean bash "$0" spot "$corner" >"$out/clean.log"; rc=$?
                [ $rc -eq 0 ] || { cat "$out/clean.log"; echo "$lib fails spot itself (exit $rc)"; exit 2; }
                echo "clean: $(grep '^spot ' "$out/clean.log")"
                cells=$(python3 char/spot.py cells "$lib") || exit 2
                [ -n "$cells" ] || { echo "no cell with an arc in $lib"; exit 2; }
                python3 char/check.py halve "$lib" $cells "$out/bad.lib" || exit 2
                SPOT_OUT=$out/bad bash "$0" spot "$corner" "$out/bad.lib" >"$out/bad.log"; rc=$?
                grep -E '^(spot |FAIL |ERROR )' "$out/bad.log"
                if [ $rc -eq 1 ]; then
                    passed=$(for c in $cells; do grep -q "^FAIL $c " "$out/bad.log" || echo "$c"; done)
                    echo "halved: $(echo $cells | wc -w) cells, $(( $(echo $cells | wc -w) - $(echo $passed | wc -w) )) failed"
                    [ -z "$passed" ] || { echo "passed on the halved copy: $(echo $passed)"; rc=0; }
                fi
                (exit $rc) ;;
      stamps)   # a copy of the tree whose first cell's CDL gained a comment line: its
                # stamps, and only its, must no longer match the committed views; the
                # unplanted copy must pass first (the stamps name files by their real
                # path: the netlists are copied, a link into build/ would change them all)
                stamp_root "$out/root" || exit 2
                YAFL_STAMP_ROOT=$out/root python3 char/check.py stamps "$out/root" >"$out/clean.log" \
                    || { tail -3 "$out/clean.log"; echo "the unplanted copy fails itself: no catch could prove anything"; exit 2; }
                first=$(ls -d cells/yafl__* | sort | head -1); first=${first#cells/}
                echo "* planted: a changed input" >>"$out/root/cells/$first/$first.cdl"
                YAFL_STAMP_ROOT=$out/root python3 char/check.py stamps "$out/root" >"$out/bad.log"; st=$?
                cat "$out/bad.log"
                grep "^FAIL" "$out/bad.log" | grep -vq "$first" && { echo "cells other than the planted $first are named"; exit 2; }
                grep -q "^FAIL.*$first" "$out/bad.log" || { echo "the planted cell is not named"; (exit $st); exit 2; }
                (exit $st) ;;
      rechar)   # the committed Liberty of a cell (CELL, default clkinv_1) one digit off, in
                # its leakage: its re-characterisation compare (no re-simulation) must fail
                cell=${3:-yafl__clkinv_1}
                [ -d cells/$cell ] || { echo "no cell $cell"; exit 2; }
                corners=$(cd char && python3 -c "import plan; print(' '.join(plan.CORNERS))")
                for c in $corners; do mkdir -p $CHAR/$c; flock $CHAR/$c/.lock.$cell make -s $CHAR/$c/$cell/results.json || exit 2; done
                stamp_root "$out/root" || exit 2
                YAFL_STAMP_ROOT=$out/root python3 char/check.py rechar --no-resim "$CHAR" "$cell" >"$out/clean.log" \
                    || { tail -3 "$out/clean.log"; echo "the unplanted copy fails itself: no catch could prove anything"; exit 2; }
                python3 - "$out/root/$lib" "$cell" <<'PY' || exit 2
import re, sys
p, cell = sys.argv[1:]
t = open(p).read()
k = t.find('cell ("%s")' % cell)
e = t.find("\n  }\n", k)
k = t.find("cell_leakage_power : ", k)
if k < 0 or k > e:
    sys.exit("no cell_leakage_power in the group of %s" % cell)
m = re.compile(r"\d").search(t, k)
open(p, "w").write(t[:m.start()] + str((int(m.group(0)) + 1) % 10) + t[m.end():])
PY
                cmp -s "$lib" "$out/root/$lib" && { echo "could not plant"; exit 2; }
                YAFL_STAMP_ROOT=$out/root python3 char/check.py rechar --no-resim "$CHAR" "$cell" ;;
      regen)    # a regenerated Liberty value differs from the committed one
                cp -r "$CHAR/views" "$out/views" || exit 2
                python3 char/check.py mutate "$CHAR/views/$lib" "$out/views/$lib" || exit 2
                bash "$0" regen "$out/views" ;;
      specify)  # the timing view of a flop lost its CLK->Q path delay
                v=$(grep -l '\$setuphold' cells/*/*.specify.v | head -1)
                [ -n "$v" ] || { echo "no flop timing view"; exit 2; }
                grep -v 'posedge CLK =>' "$v" >"$out/$(basename "$v")"
                bash "$0" specify "$out/$(basename "$v")" ;;
      pdf)      # the first power_down_function of the tt file removed; the clean file
                # must pass first, or a catch would prove nothing
                bash "$0" pdf "$lib" >/dev/null || { echo "$lib fails pdf itself (regenerate it: make char)"; exit 2; }
                sed '0,/^ *power_down_function : /{/^ *power_down_function : /d}' "$lib" >"$out/bad.lib"
                cmp -s "$lib" "$out/bad.lib" && { echo "could not plant"; exit 2; }
                bash "$0" pdf "$out/bad.lib" ;;
      mpw)      # the first flop's min_pulse_width group turned into another timing type;
                # the clean file must pass first
                bash "$0" mpw "$lib" >/dev/null || { echo "$lib fails mpw itself (regenerate it: make char)"; exit 2; }
                sed '0,/timing_type : min_pulse_width;/s//timing_type : combinational;/' "$lib" >"$out/bad.lib"
                cmp -s "$lib" "$out/bad.lib" && { echo "could not plant"; exit 2; }
                bash "$0" mpw "$out/bad.lib" ;;
      hl)       # the first isolation clamp's input_signal_level "VPWRH" removed (its A
                # described at the island's level again); the clean file must pass first
                bash "$0" hl "$lib" >/dev/null || { echo "$lib fails hl itself (regenerate it: make char)"; exit 2; }
                sed '0,/^ *input_signal_level : "VPWRH";/{/^ *input_signal_level : "VPWRH";/d}' "$lib" >"$out/bad.lib"
                cmp -s "$lib" "$out/bad.lib" && { echo "could not plant"; exit 2; }
                bash "$0" hl "$out/bad.lib" ;;
      async)    # the first reset/set flop's clear (preset) arc on Q turned into a
                # combinational one; the clean file must pass first
                bash "$0" async "$lib" >/dev/null || { echo "$lib fails async itself (regenerate it: make char)"; exit 2; }
                sed -E '0,/timing_type : (clear|preset);/s//timing_type : combinational;/' "$lib" >"$out/bad.lib"
                cmp -s "$lib" "$out/bad.lib" && { echo "could not plant"; exit 2; }
                bash "$0" async "$out/bad.lib" ;;
      *) echo "unknown fault $sub"; exit 2 ;;
    esac
    st=$?
    if [ $st -eq 1 ]; then echo "fault caught"; exit 0; fi
    echo "fault NOT caught (exit $st)"; exit 1 ;;
  *) echo "char/check.sh: unknown kind $kind"; exit 2 ;;
esac
