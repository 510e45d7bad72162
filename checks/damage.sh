#!/bin/bash
# damage.sh KIND CELL -- copy a built cell (and its views) into build/chk/,
# damage the copy in ONE way, and run the named check on it (the one-cell form of
# checks/damage_all.sh, which CI runs on every cell; this one reproduces a cell).  The damage must
# be caught: exit 0 = the check failed on the copy (exit 1), as it must;
# exit 1 = the damage went unnoticed (the check passed); exit 2 = the copy could
# not be made, the check broke (tool/input failure), or the check already fails
# on the clean cell, so that a "catch" would prove nothing (also a failed run).
# SEED picks the damaged node or pin where a cell offers several: `first` (the default,
# as checks/damage_all.sh: the first candidate by net name, then position; the first
# signal pin in sorted order) or a number.
#
# KIND = DAMAGE_CHECK:
#   spacing_magic  spacing_klayout  met1 0.07 um from the VGND rail (plant_fault.tcl
#                                   spacing), cell between kit taps: Magic DRC / KLayout deck
#   contact_lvs    contact_sim      the only contact of a node removed: a poly contact
#                                   alone on its poly island, on an input net (seeded;
#                                   damage_plant.tcl gate_contact): LVS / extracted simulation
#   swap_lvs       swap_sim         two inputs of an asymmetric cell swapped in the layout
#                                   (flops D/CLK, lsupen A/EN (0.5 V vs 1.8 V input), isolo
#                                   A/SLEEP), else an inner node cut (damage_plant.tcl
#                                   inner_cut: lsup, isohi, buffers): LVS / simulation
#   lefpin_audit   lefpin_compare   a LEF pin's li1 rectangles (SEED) moved one site right, off
#                                   its shape: guard_audit lef_pin_shape / compare with regenerated LEF
#   dclk_lvs       dclk_sim         mission: D and CLK swapped on a TSPC17-V1 layout
#   lkp_lvs        lkp_sim          mission: the contacts of LKP removed
#   vddlrail_lvs   vddlrail_audit   mission: VDDL moved onto the VPWR rail of an up-shifter
#   libhalf_compare libhalf_resim   CELL's delay tables halved in a copy of the committed tt
#                                   Liberty (char/check.py halve): the re-characterisation
#                                   compare (char/check.py rechar) and
#                                   arc re-simulation (char/check.sh resim tt LIB)
# "sim" is the pattern test (tests/cases/pattern32.txt, tt) for flops and the
# truth-table test (checks/guard_func.sh, tt) for every other cell.
set -u
kind=${1:?usage: damage.sh KIND CELL}; cell=${2:?usage: damage.sh KIND CELL}
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
: "${PDK_ROOT:?PDK_ROOT not set}"
SEED=${SEED:-first}
B=build
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
out=$B/chk/damage_${kind}_$cell
rm -rf "$out"; mkdir -p "$out"
dmg=${kind%_*} chk=${kind##*_}
for f in $B/cells/$cell/$cell.mag $B/cells/$cell/$cell.lef $B/ext/$cell/$cell.lvs.spice cells/$cell/$cell.cdl; do
    [ -s "$f" ] || { echo "damage: $f missing (run make)"; exit 2; }
done
echo "damage: $kind on $cell (SEED=$SEED; reproduce: SEED=$SEED bash checks/damage.sh $kind $cell)"

is_flop() { case $cell in yafl__tspc*|yafl__tgl*|yafl__df*) return 0 ;; esac; return 1; }
inputs() { awk '$1=="PIN"{p=$2} $1=="DIRECTION"&&$2=="INPUT"{print p}' $B/cells/$cell/$cell.lef | sort | tr '\n' ' '; }
has_pin() { grep -q "^  PIN $1\$" $B/cells/$cell/$cell.lef; }

# the damaged copy lands in $out/cell (same cell name, .mag + .gds)
plant_lead() {   # plant_fault.tcl (the lead's planted faults)
    PF_MAGDIR=$B/cells/$cell PF_CELL=$cell PF_OUT=$out/cell FAULT="$1" \
        $MAGIC checks/plant_fault.tcl </dev/null >"$out/plant.log" 2>&1
    [ -s "$out/cell/$cell.mag" ] || { tail -5 "$out/plant.log"; echo "damage: could not plant '$1'"; exit 2; }
    grep -E "^(planted|cut|swapped)" "$out/plant.log"
}
plant_mine() {   # damage_plant.tcl
    DP_MAGDIR=$B/cells/$cell DP_CELL=$cell DP_OUT=$out/cell DP_FAULT="$1" \
        $MAGIC checks/damage_plant.tcl </dev/null >"$out/plant.log" 2>&1
    grep "^damage:" "$out/plant.log"
    [ -s "$out/cell/$cell.mag" ] || { grep ERROR "$out/plant.log"; echo "damage: could not plant '$1'"; exit 2; }
}
extract_copy() {   # [lvs-only]: an LVS netlist suffices (Magic may crash later, in the R+C step)
    bash checks/extract.sh "$out/cell" "$cell" "$out/ext" && return
    if [ "${1:-}" = lvs-only ] && grep -qiE '^x.* sky130_fd_pr__' "$out/ext/$cell.lvs.spice.tmp" 2>/dev/null; then
        mv "$out/ext/$cell.lvs.spice.tmp" "$out/ext/$cell.lvs.spice"
        echo "damage: extraction of the copy failed in the R+C step; its LVS netlist (written before) is used"
        return
    fi
    echo "damage: extraction of the copy failed"; exit 2
}
# verify CLEAN_CMD... -- DAMAGED_CMD...: the check must pass on the clean cell
# (else a "catch" proves nothing) and report the damage (exit 1) on the copy
verify() {
    local clean=()
    while [ $# -gt 0 ] && [ "$1" != -- ]; do clean+=("$1"); shift; done
    shift
    echo "damage: -- the check on the clean cell first:"
    "${clean[@]}"; local st=$?
    if [ $st -ne 0 ]; then
        echo "damage: INCONCLUSIVE: the clean $cell already fails this check (exit $st)"; exit 2
    fi
    echo "damage: -- the check on the damaged copy:"
    "$@"; st=$?
    case $st in
      1) echo "damage: CAUGHT ($kind on $cell: the check failed, as it must)"; exit 0 ;;
      0) echo "damage: NOT CAUGHT ($kind on $cell: the check passed on a damaged copy)"; exit 1 ;;
      *) echo "damage: check broke (exit $st) on $kind/$cell: not a detection"; exit 2 ;;
    esac
}
# the same pattern test as checks/check.sh pex_tt (constants of check.sh)
pattern_tt() {   # NETLIST OUTDIR (a reset/set flop: its control tied inactive, checks/ctl_wrap.py)
    local net=$1 o=$2 sub
    mkdir -p "$o"
    read -r net sub <<<"$(python3 checks/ctl_wrap.py "$net" "$cell" "$o")" || return 2
    [ -n "$sub" ] || return 2
    python3 checks/pattern_deck.py "$net" "$sub" tt 0.5 4e-6 tests/cases/pattern32.txt "$o/deck.sp" "$o/samples" \
        && ngspice -b "$o/deck.sp" >"$o/ngspice.log" 2>&1
    bash checks/pattern_check.sh "$o/samples" tests/cases/pattern32.txt 0.5 "cells/$cell/$cell.v"
}
sim() {   # EXTDIR TAG
    if is_flop; then pattern_tt "$1/$cell.pex.spice" "$out/$2_pattern"
    else GF_TAG=damage_${kind}_${cell}_$2 bash checks/guard_func.sh tt "$cell=$1/$cell.pex.spice"; fi
}
lvs() { bash checks/lvs.sh "$1/$cell.lvs.spice" "cells/$cell/$cell.cdl" "$cell" "$out/$2_lvs"; }
audit_views() {   # guard_audit on views: GDS LEF LVS-NETLIST TAG
    mkdir -p "$out/$4"
    echo "$cell $1 $2 $3" > "$out/$4/manifest"
    GA_MANIFEST=$out/$4/manifest bash checks/guard_audit.sh
}
CE=$B/ext/$cell DE=$out/ext   # clean and damaged extraction folders

case $dmg in
  spacing)
    plant_lead spacing
    ABUT_CELLS=$cell ABUT_PATHS=$root/$out/cell ABUT_OUT=$root/$out/abut \
        $MAGIC checks/abut.tcl </dev/null >"$out/abut.log" 2>&1
    [ -s "$out/abut/${cell}__taps.gds" ] || { echo "damage: abut failed (see $out/abut.log)"; exit 2; }
    case $chk in
      magic)   verify bash checks/drc_magic.sh $B/abut "${cell}__taps" "$out/clean_drc.rpt" $B/cells/$cell \
                   -- bash checks/drc_magic.sh "$out/abut" "${cell}__taps" "$out/drc.rpt" "$out/cell" ;;
      klayout) verify bash checks/drc_klayout.sh $B/abut/${cell}__taps.gds "${cell}__taps" "$out/clean_drc.lyrdb" \
                   -- bash checks/drc_klayout.sh "$out/abut/${cell}__taps.gds" "${cell}__taps" "$out/drc.lyrdb" ;;
    esac ;;
  contact)
    plant_mine "gate_contact $SEED {$(inputs)}"
    extract_copy
    case $chk in lvs) verify lvs $CE clean -- lvs $DE damaged ;; sim) verify sim $CE clean -- sim $DE damaged ;; esac ;;
  swap|dclk)
    if is_flop; then plant_lead "swap_pins D CLK"
    elif has_pin EN && has_pin A; then plant_lead "swap_pins A EN"
    # isolo: X = A & !SLEEP (asymmetric); isohi: X = A | SLEEP is symmetric, a
    # swap there changes no function: it gets the inner cut instead
    elif has_pin SLEEP && has_pin A && [[ $cell == yafl__isolo* ]]; then plant_lead "swap_pins A SLEEP"
    else plant_mine "inner_cut $SEED {$(awk '$1=="PIN"{print $2}' $B/cells/$cell/$cell.lef | tr '\n' ' ')}"; fi
    extract_copy
    case $chk in lvs) verify lvs $CE clean -- lvs $DE damaged ;; sim) verify sim $CE clean -- sim $DE damaged ;; esac ;;
  lkp)
    plant_lead "cut_contact LKP"
    extract_copy
    case $chk in lvs) verify lvs $CE clean -- lvs $DE damaged ;; sim) verify sim $CE clean -- sim $DE damaged ;; esac ;;
  vddlrail)
    plant_mine vddl_rail
    case $chk in
      lvs)   extract_copy lvs-only; verify lvs $CE clean -- lvs $DE damaged ;;
      audit) # the copy's own LEF, written by Magic from the damaged layout
             echo "locking disable; addpath [pwd]; load $cell; lef write $cell; exit 0" > "$out/lef.tcl"
             (cd "$out/cell" && $MAGIC ../lef.tcl </dev/null >../lef.log 2>&1)
             [ -s "$out/cell/$cell.lef" ] || { echo "damage: LEF of the copy not written"; exit 2; }
             extract_copy lvs-only
             verify audit_views $B/cells/$cell/$cell.gds $B/cells/$cell/$cell.lef $CE/$cell.lvs.spice clean \
                 -- audit_views "$out/cell/$cell.gds" "$out/cell/$cell.lef" "$DE/$cell.lvs.spice" damaged ;;
    esac ;;
  lefpin)
    # a seeded signal pin; its li1 RECTs move one site (0.46 um) right
    pins=($(awk '$1=="PIN"{p=$2} $1=="USE"&&($2=="SIGNAL"||$2=="CLOCK"){print p}' $B/cells/$cell/$cell.lef | sort))
    [ ${#pins[@]} -gt 0 ] || { echo "damage: no signal pin in the LEF"; exit 2; }
    if [ "$SEED" = first ]; then pin=${pins[0]}
    else pin=${pins[$(( $(echo "$SEED $cell" | cksum | cut -d' ' -f1) % ${#pins[@]} ))]}; fi
    awk -v pin="$pin" '
        $1=="PIN" {inpin = ($2==pin)} $1=="END" && $2==pin {inpin=0}
        $1=="LAYER" {layer=$2}
        inpin && layer=="li1" && $1=="RECT" {
            sub(/RECT.*/, sprintf("RECT %.3f %.3f %.3f %.3f ;", $2+0.46, $3, $4+0.46, $5)); n++ }
        {print} END {if (!n) exit 3}' $B/cells/$cell/$cell.lef > "$out/$cell.lef" \
        || { echo "damage: pin $pin has no li1 RECT"; exit 2; }
    echo "damage: LEF pin $pin li1 rectangles moved 0.46 um right"
    case $chk in
      audit)   verify audit_views $B/cells/$cell/$cell.gds $B/cells/$cell/$cell.lef $CE/$cell.lvs.spice clean \
                   -- audit_views $B/cells/$cell/$cell.gds "$out/$cell.lef" $CE/$cell.lvs.spice damaged ;;
      compare) # regenerate-and-compare, as the lef_* check: the view vs Magic's fresh LEF
               verify cmp cells/$cell/$cell.lef $B/cells/$cell/$cell.lef -- cmp "$out/$cell.lef" $B/cells/$cell/$cell.lef ;;
    esac ;;
  libhalf)
    # the characterisation tools (char/check.sh, char/check.py halve)
    lib=lib/yafl__tt_025C_0v50.lib
    [ -s "$lib" ] || { echo "damage: no $lib"; exit 2; }
    grep -q "cell (\"$cell\")" "$lib" || { echo "damage: $cell is not in $lib"; exit 2; }
    python3 char/check.py halve "$lib" "$cell" "$out/$(basename "$lib")" || { echo "damage: could not halve"; exit 2; }
    cmp -s "$lib" "$out/$(basename "$lib")" && { echo "damage: halving changed nothing"; exit 2; }
    echo "damage: cell_rise/cell_fall tables of $cell halved in a copy of $lib (char/check.py halve)"
    # the cell's own tt results (made here if the build has none: CI characterises a
    # fixed set of pairs only, char_rechar_*; the lock is theirs)
    mkdir -p $B/char/tt
    flock $B/char/tt/.lock.$cell make -s $B/char/tt/$cell/results.json || { echo "damage: could not characterise $cell at tt"; exit 2; }
    case $chk in
      resim)   verify bash char/check.sh resim tt "$lib" $cell -- bash char/check.sh resim tt "$out/$(basename "$lib")" $cell ;;
      compare) # regenerate-and-compare: the cell re-characterised at tt against a committed
               # tree whose Liberty is the damaged copy (char/check.py rechar, YAFL_STAMP_ROOT)
               mkdir -p "$out/root/build"
               for f in lib cells reports char checks; do [ -e $f ] && cp -r $f "$out/root/"; done
               # the netlists copied: a stamp names each file by its real path (a link renames it)
               cp -r "$root/$B/ext" "$out/root/build/"; ln -s "$root/$B/models" "$root/$B/char" "$out/root/build/"
               cp "$out/$(basename "$lib")" "$out/root/$lib"
               verify python3 char/check.py rechar --corners tt $B/char $cell \
                   -- env YAFL_STAMP_ROOT="$out/root" python3 char/check.py rechar --corners tt $B/char $cell ;;
    esac ;;
  *) echo "damage: unknown KIND '$kind'"; exit 2 ;;
esac
echo "damage: unknown check '$chk' for '$dmg'"; exit 2
