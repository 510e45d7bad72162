#!/bin/bash
# check.sh KIND [CELL] -- one named check of the kit; exit 0 = pass.
# Kinds (CELL = a yafl__ cell already built by `make`):
#   drc_magic_taps  drc_klayout_taps   cell between two kit tap cells
#   drc_magic_array drc_klayout_array  every cell abutted with itself and kit cells (no CELL)
#   lvs             extracted layout vs the hand CDL
#   pex_tt pex_ss   R+C extracted netlist clocks tests/cases/pattern32.txt at 0.5 V,
#                   Q must hold full levels every cycle and match the Verilog model
#   sch_tt sch_ss   the same on the hand CDL (checks the schematic itself)
#   lef             committed LEF equals the one Magic regenerates in build/
#   originality_report  checks/guard_originality.md equals the build's report
#   corner_<m>_<t>  one flop corner (model tt..fs, temp n40/025/125) re-run up to its
#                   target clock, against reports/corners.md (issue 10)
#   corners_report  reports/corners.md was made from today's inputs
#   mc_tt mc_ss     10 mismatch samples at the clock the flop states, against reports/mc.md
#   fault_*         a damaged copy that the named check must reject (see below)
set -u
kind=${1:?kind}; cell=${2:-}
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
B=build
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
VDD=0.5
PERIOD=4e-6                     # 250 kHz: stated pattern clock at tt and ss
PATTERN=tests/cases/pattern32.txt
CORNER_REF=sky130_fd_sc_hd__dfxtp_1   # beside the flops in reports/corners.md (mk/corners.mk)
out=$B/chk/$kind${cell:+_$cell}
rm -rf "$out"; mkdir -p "$out"

# pattern CORNER NETLIST: clock the pattern through the flop, compare with the model
pattern() {   # a reset/set flop: its control tied inactive (checks/ctl_wrap.py)
    local n sub
    read -r n sub <<<"$(python3 checks/ctl_wrap.py "$2" "$cell" "$out")"
    [ -n "$sub" ] || exit 2
    python3 checks/pattern_deck.py "$n" "$sub" "$1" $VDD $PERIOD $PATTERN "$out/deck.sp" "$out/samples" \
        && ngspice -b "$out/deck.sp" >"$out/ngspice.log" 2>&1
    bash checks/pattern_check.sh "$out/samples" $PATTERN $VDD "cells/$cell/$cell.v"
}
# view_cmp COMMITTED BUILT: the committed view equals the one the build wrote in build/
# (0), differs (1: `make update-views` copies it over, on purpose), or is missing (2)
view_cmp() {
    [ -s "$1" ] && [ -s "$2" ] || { echo "missing: $1 or $2"; return 2; }
    cmp -s "$1" "$2" && { echo "$1 up to date"; return 0; }
    echo "FAIL $1 differs from $2 (make update-views writes it)"; diff "$1" "$2" | head -10; return 1
}
# expect1 CMD...: a fault check passes only if CMD reports the fault (exit 1);
# exit 2 (tool or input failure) or 0 (fault missed) fail it.
expect1() {
    "$@"; st=$?
    if [ $st -eq 1 ]; then echo "fault caught"; return 0; fi
    echo "fault NOT caught (exit $st)"; return 1
}
# damage FAULT: damaged copy of the cell in $out/cell (plant_fault.tcl)
damage() {
    PF_MAGDIR=$B/cells/$cell PF_CELL=$cell PF_OUT=$out/cell FAULT="$1" \
        $MAGIC checks/plant_fault.tcl </dev/null >"$out/plant.log" 2>&1 \
        && [ -f "$out/cell/$cell.mag" ] || { echo "could not plant '$1' (see $out/plant.log)"; exit 2; }
}
taps_of() {   # taps layout of the cell found in folder $1, written to $out/abut
    ABUT_CELLS=$cell ABUT_PATHS=$(cd "$1" && pwd) ABUT_OUT=$root/$out/abut \
        $MAGIC checks/abut.tcl </dev/null >"$out/abut.log" 2>&1 \
        && [ -f "$out/abut/${cell}__taps.gds" ] || { echo "abut failed (see $out/abut.log)"; exit 2; }
}

case $kind in
  drc_magic_taps)    bash checks/drc_magic.sh $B/abut ${cell}__taps "$out/drc.rpt" $B/cells/$cell ;;
  drc_klayout_taps)  bash checks/drc_klayout.sh $B/abut/${cell}__taps.gds ${cell}__taps "$out/drc.lyrdb" ;;
  drc_magic_array)   bash checks/drc_magic.sh $B/abut abut_array "$out/drc.rpt" $B/cells/* ;;
  drc_klayout_array) bash checks/drc_klayout.sh $B/abut/abut_array.gds abut_array "$out/drc.lyrdb" ;;
  lvs)    bash checks/lvs.sh $B/ext/$cell/$cell.lvs.spice cells/$cell/$cell.cdl $cell "$out" ;;
  pex_tt) pattern tt $B/ext/$cell/$cell.pex.spice ;;
  pex_ss) pattern ss $B/ext/$cell/$cell.pex.spice ;;
  sch_tt) pattern tt cells/$cell/$cell.cdl ;;
  sch_ss) pattern ss cells/$cell/$cell.cdl ;;
  lef)    view_cmp cells/$cell/$cell.lef $B/cells/$cell/$cell.lef ;;
  originality_report)   # the committed report equals the one the build wrote (mk/guards.mk)
          view_cmp checks/guard_originality.md $B/guards/originality.md ;;
  fault_taps_magic|fault_taps_klayout)
          # the batched taps DRC (checks/damage_all.sh taps_*) in a scratch tree whose built
          # layout of the first cell carries the met1 spacing fault: that cell alone must be
          # named (exit 1), the second must pass beside it
          cell=$(cd cells && ls -d yafl__* | sort | head -1); other=$(cd cells && ls -d yafl__* | sort | sed -n 2p)
          damage spacing
          t=$out/tree; mkdir -p "$t/build/cells"
          cp -r checks cells tests "$t/" || exit 2
          for c in $(cd cells && ls -d yafl__*); do [ $c = $cell ] || ln -s "$root/$B/cells/$c" "$t/build/cells/$c"; done
          mkdir -p "$t/build/cells/$cell"; cp $B/cells/$cell/* "$t/build/cells/$cell/" && cp "$out/cell/$cell".{mag,gds} "$t/build/cells/$cell/" || exit 2
          ln -s "$root/$B/ext" "$root/$B/models" "$t/build/"
          bash "$t/checks/damage_all.sh" ${kind#fault_} $cell $other >"$out/taps.log" 2>&1; st=$?
          cat "$out/taps.log" | grep -E "^damage_all: (${kind#fault_}|summary)"
          [ $st = 1 ] && grep -q "^damage_all: ${kind#fault_} $cell: FAILS" "$out/taps.log" \
              && grep -q "^damage_all: ${kind#fault_} $other: passes" "$out/taps.log" \
              && { echo "fault caught: $cell alone named"; exit 0; }
          echo "fault NOT caught (exit $st)"; exit 1 ;;
  fault_lef|fault_originality_report)
          # a copy of each committed view with one character changed must fail the compare:
          # every cell's LEF (fault_lef), the originality report
          if [ $kind = fault_lef ]; then pairs=$(cd cells && for c in yafl__*; do echo "cells/$c/$c.lef:$B/cells/$c/$c.lef"; done)
          else pairs=checks/guard_originality.md:$B/guards/originality.md; fi
          n=0 missed=0
          for p in $pairs; do
              v=${p%%:*} b=${p#*:}
              view_cmp "$v" "$b" >/dev/null || { echo "the clean $v already differs from $b"; exit 2; }
              mkdir -p "$out/$(dirname "$v")"
              # the first letter of the file's first word line turned into another
              awk '!d && match($0, /[A-Za-z]/) { c = substr($0, RSTART, 1); r = (c == "x") ? "y" : "x"
                                                 $0 = substr($0, 1, RSTART - 1) r substr($0, RSTART + 1); d = 1 } { print }' \
                  "$v" >"$out/$v"
              cmp -s "$v" "$out/$v" && { echo "could not change $v"; exit 2; }
              view_cmp "$out/$v" "$b" >/dev/null; st=$?
              case $st in
                1) n=$((n + 1)) ;;
                0) echo "MISSED: a changed copy of $v passes the compare"; missed=$((missed + 1)) ;;
                *) echo "compare broke (exit $st) on $v"; exit 2 ;;
              esac
          done
          echo "$n changed view(s) caught, $missed missed"
          [ $missed = 0 ] && echo "fault caught" || exit 1 ;;
  # planted faults -------------------------------------------------------
  fault_spacing_magic)   damage spacing; taps_of "$out/cell"
                         expect1 bash checks/drc_magic.sh "$out/abut" ${cell}__taps "$out/drc.rpt" "$out/cell" ;;
  fault_spacing_klayout) damage spacing; taps_of "$out/cell"
                         expect1 bash checks/drc_klayout.sh "$out/abut/${cell}__taps.gds" ${cell}__taps "$out/drc.lyrdb" ;;
  fault_lkp_lvs)   damage "cut_contact LKP"
                   bash checks/extract.sh "$out/cell" $cell "$out/ext" >/dev/null || exit 2
                   expect1 bash checks/lvs.sh "$out/ext/$cell.lvs.spice" cells/$cell/$cell.cdl $cell "$out/lvs" ;;
  fault_lkp_sim)   damage "cut_contact LKP"
                   bash checks/extract.sh "$out/cell" $cell "$out/ext" >/dev/null || exit 2
                   expect1 pattern tt "$out/ext/$cell.pex.spice" ;;
  fault_pattern)   # the pattern checker itself: ideal samples against the inverted pattern
                   tr -cd 01 <$PATTERN | fold -w1 | awk '{print NR-1, $1*0.5}' >"$out/samples"
                   tr 01 10 <$PATTERN >"$out/inverted.txt"
                   expect1 bash checks/pattern_check.sh "$out/samples" "$out/inverted.txt" $VDD "cells/$cell/$cell.v" ;;
  mc_tt|mc_ss)     # the first 10 mismatch samples of `make mc`'s seed 1, at the clock the
                   # flop states at tt/ss 25 C (reports/corners.md): their failures must
                   # be the ones reports/mc.md lists (a yield short of 100 % is a row of
                   # reports/unmet.md)
                   k=${kind#mc_}
                   clk=$(python3 checks/corner_report.py stated $cell $k 025 reports/corners.md) || exit 2
                   python3 checks/corner_deck.py --mc 10 $clk 1 $B/ext/$cell/$cell.pex.spice $cell ${k}_mm 25 $VDD \
                       tests/cases/pattern40.txt "$out/deck.sp" "$out/results" || exit 2
                   OMP_NUM_THREADS=1 ngspice -b "$out/deck.sp" >"$out/ngspice.log" 2>&1
                   grep -q '^E done' "$out/results" || { tail -5 "$out/ngspice.log"; exit 2; }
                   python3 checks/mc_report.py regen "$out/results" $cell $k reports/mc.md ;;
  corner_*)        # one corner of the sweep re-run up to the corner's target clock (the
                   # full ladder is `make corners`); it must give what reports/corners.md
                   # says, and a target not met is a row of reports/unmet.md
                   # kind corner_<model>_<n40|025|125>
                   m=${kind#corner_}; t=${m#*_}; m=${m%_*}
                   tgt=$(python3 -c "import sys; sys.path.insert(0, 'checks'); import corner_report as c; print(c.target('$m', '$t'))")
                   python3 checks/corner_deck.py --verdict $tgt $B/ext/$cell/$cell.pex.spice $cell $m ${t/n/-} $VDD \
                       tests/cases/pattern40.txt "$out/deck.sp" "$out/results" || exit 2
                   OMP_NUM_THREADS=1 ngspice -b "$out/deck.sp" >"$out/ngspice.log" 2>&1
                   grep -q '^E done' "$out/results" || { tail -5 "$out/ngspice.log"; exit 2; }
                   python3 checks/corner_report.py regen "$out/results" $m $t $cell reports/corners.md ;;
  corners_report)  # every row of the committed table (make corners) was made from today's inputs
                   cells=$(cd cells && ls -d yafl__tspc* yafl__tgl* 2>/dev/null | sort)
                   python3 checks/corner_report.py stamps reports/corners.md $cells $CORNER_REF ;;
  fault_corners_report)
                   # a copy of the first TSPC17 netlist with one resistor 1 % larger: its
                   # row's stamp must no longer be the committed one
                   cell=$(cd cells && ls -d yafl__tspc17* | sort | head -1)
                   net=$B/ext/$cell/$cell.pex.spice
                   python3 checks/corner_report.py stamps reports/corners.md $cell >/dev/null \
                       || { echo "the clean row of $cell is stale itself (make corners)"; exit 2; }
                   mkdir -p "$out/tree/build/ext/$cell"
                   awk '!d && toupper(substr($1,1,1))=="R" && $4+0 > 0 { $4 = $4 * 1.01; d=1 } { print }' "$net" \
                       >"$out/tree/build/ext/$cell/$cell.pex.spice"
                   cmp -s "$net" "$out/tree/build/ext/$cell/$cell.pex.spice" && { echo "could not plant"; exit 2; }
                   for f in checks/corner_deck.py checks/corner_report.py char/ngspice_options.spice \
                            char/slimlib.py tests/cases/pattern40.txt; do
                       mkdir -p "$out/tree/$(dirname $f)"; cp $f "$out/tree/$f"; done
                   expect1 python3 "$out/tree/checks/corner_report.py" stamps reports/corners.md $cell ;;
  mc_stamps)       # each X1 flop's rows of reports/mc.md (make mc) were made from today's inputs
                   cells=$(cd cells && ls -d yafl__tspc17*_1 2>/dev/null | sort)
                   python3 checks/mc_report.py stamps reports/mc.md reports/corners.md $cells ;;
  fault_mc_stamps) # a copy of the first TSPC17 X1 netlist with one resistor 1 % larger:
                   # its stamp must no longer be the committed one
                   cell=$(cd cells && ls -d yafl__tspc17*_1 | sort | head -1)
                   net=$B/ext/$cell/$cell.pex.spice
                   python3 checks/mc_report.py stamps reports/mc.md reports/corners.md $cell >/dev/null \
                       || { echo "the clean rows of $cell are stale themselves (make mc)"; exit 2; }
                   mkdir -p "$out/tree/build/ext/$cell"
                   awk '!d && toupper(substr($1,1,1))=="R" && $4+0 > 0 { $4 = $4 * 1.01; d=1 } { print }' "$net" \
                       >"$out/tree/build/ext/$cell/$cell.pex.spice"
                   cmp -s "$net" "$out/tree/build/ext/$cell/$cell.pex.spice" && { echo "could not plant"; exit 2; }
                   for f in checks/corner_deck.py checks/corner_report.py checks/mc_report.py char/stamp.py \
                            char/ngspice_options.spice char/slimlib.py tests/cases/pattern40.txt; do
                       mkdir -p "$out/tree/$(dirname $f)"; cp $f "$out/tree/$f"; done
                   expect1 python3 "$out/tree/checks/mc_report.py" stamps reports/mc.md reports/corners.md $cell ;;
  fault_corners_leak|fault_mc_leak)
                   # a 10 Mohm leak from SP to ground (50 nA at 0.5 V, an on lvt nfet at tt;
                   # 1 Gohm changed nothing: the keepers hold SP against 0.5 nA) in a copy of the
                   # first TSPC17 flop's R+C netlist: its tt 25 C corner re-run must differ
                   # from the committed table (the corner_* checks' comparison), and its
                   # Monte Carlo samples must differ from reports/mc.md (the mc_* checks')
                   cell=$(cd cells && ls -d yafl__tspc17* | sort | head -1)
                   net=$B/ext/$cell/$cell.pex.spice
                   grep -qi "^\.ends" "$net" || exit 2
                   awk 'tolower($1)==".ends" && !d { print "Rplanted_leak SP VGND 1e7"; d=1 } { print }' "$net" >"$out/leak.spice"
                   grep -q Rplanted_leak "$out/leak.spice" || exit 2
                   if [ $kind = fault_mc_leak ]; then
                       clk=$(python3 checks/corner_report.py stated $cell tt 025 reports/corners.md) || exit 2
                       python3 checks/corner_deck.py --mc 10 $clk 1 "$out/leak.spice" $cell tt_mm 25 $VDD \
                           tests/cases/pattern40.txt "$out/deck.sp" "$out/results" || exit 2
                   else
                       python3 checks/corner_deck.py --verdict 2e6 "$out/leak.spice" $cell tt 25 $VDD tests/cases/pattern40.txt \
                           "$out/deck.sp" "$out/results" || exit 2
                   fi
                   OMP_NUM_THREADS=1 ngspice -b "$out/deck.sp" >"$out/ngspice.log" 2>&1
                   grep -q '^E done' "$out/results" || { tail -5 "$out/ngspice.log"; exit 2; }
                   if [ $kind = fault_mc_leak ]; then expect1 python3 checks/mc_report.py regen "$out/results" $cell tt reports/mc.md
                   else expect1 python3 checks/corner_report.py regen "$out/results" tt 025 $cell reports/corners.md; fi ;;
  clocked_report|fault_clocked_report)
                   kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice:sky130_fd_sc_hd__dfxtp_1
                   cdls=$(ls cells/yafl__tspc*/*.cdl cells/yafl__tgl*/*.cdl cells/yafl__df*/*.cdl 2>/dev/null | sort)
                   if [ $kind = fault_clocked_report ]; then
                       # damaged copy: the first flop's M13 gated by D instead of CLK
                       first=$(ls cells/yafl__tspc*/*.cdl | sort | head -1); mkdir -p "$out/cdl"
                       sed 's/^\(XM13 *[^ ]* *\)CLK /\1D   /' "$first" > "$out/cdl/$(basename $first)"
                       cmp -s "$first" "$out/cdl/$(basename $first)" && { echo "could not damage $first"; exit 2; }
                       cdls=$(echo $cdls | sed "s|$first|$out/cdl/$(basename $first)|")
                   fi
                   python3 checks/clocked_report.py $cdls $kit > "$out/clocked.md" || exit 2
                   if [ $kind = fault_clocked_report ]; then
                       expect1 cmp "$out/clocked.md" reports/clocked.md
                   else
                       cmp "$out/clocked.md" reports/clocked.md && echo "clocked table up to date"
                   fi ;;
  *) echo "check.sh: unknown kind '$kind'" >&2; exit 2 ;;
esac
