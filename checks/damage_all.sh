#!/bin/bash
# damage_all.sh KIND [--only C,.. | --except C,..] [CELL...] -- one damage, planted
# in a copy of EVERY cell it applies to (default: every cells/yafl__*), each copy
# judged (all, or only / all but the cells named) by the check that
# must reject it.  No draw: the damage in a cell is fixed by a rule (the first
# candidate in sorted order), the same on every run.  The copies of a kind are
# made and checked in batches (one Magic session plants them, one extracts them,
# one netgen session or one DRC run judges them all), so all cells cost little
# more than one.  checks/damage.sh is the one-cell version of the same damages.
#
# KIND:
#   spacing_magic  spacing_klayout  met1 0.07 um from a rail (plant_fault.tcl spacing) in
#                        every cell; every damaged copy between two kit taps (tapvpwrvgnd_1 |
#                        CELL | tapvpwrvgnd_1, as checks/abut.tcl's CELL__taps), all rows in ONE
#                        grid layout 20 um apart (damage_all.tcl grid): ONE Magic DRC run
#                        (checks/drc_magic.sh) / ONE KLayout run (checks/drc_klayout.sh, the
#                        kit deck).  Each cell's region must hold its own error(s); the same
#                        grid of the clean cells must have none anywhere (else exit 2)
#   contact_lvs  contact_sim    the only contact of an input node removed (damage_plant.tcl
#                        gate_contact first: the first candidate by net name, then x, y)
#   swap_lvs     swap_sim       flops: D/CLK labels swapped; lsupen: A/EN; isolo: A/SLEEP;
#                        every other cell: an inner net cut (damage_plant.tcl inner_cut
#                        first: the net of the leftmost, then lowest inner poly contact)
#   lkp_lvs      lkp_sim        the contacts of net LKP cut (plant_fault.tcl cut_contact LKP),
#                        every cell with an LKP label (the flops)
#   dclk_lvs     dclk_sim       D and CLK swapped, every yafl__tspc17v1_*
#   vddlrail_lvs vddlrail_sim vddlrail_audit  the VDDL pin carried onto the VPWR rail
#                        (damage_plant.tcl vddl_rail), every cell with a VDDL pin.  Magic
#                        crashes in the R+C extraction of such a copy, so its LVS netlist
#                        (no parasitics) is simulated, against the clean cell's LVS netlist.
#                        audit: ONE checks/guard_audit.sh run over the copies' GDS, the LEF
#                        Magic writes from them and their LVS netlists (as damage.sh
#                        vddlrail_audit); each must fail a rule, the clean views none
#   contact swap lkp dclk vddlrail   every check of that damage, one after the other
#   lefpin_audit lefpin_compare  the li1 rectangles of a LEF pin (the first signal pin in
#                        sorted order) moved one site right: ONE checks/guard_audit.sh run
#                        over all damaged LEFs (each must fail lef_pin_shape; one more over
#                        the clean LEFs, which must not) / each damaged LEF compared with the
#                        LEF Magic regenerates (the lef_<cell> compare; the clean committed
#                        LEF must equal it)
#   taps_magic taps_klayout   no damage: every clean cell between kit taps in the grid of
#                        the spacing kinds, one DRC run: each region must hold no error (a
#                        cell with errors is named, exit 1)
#   clean_ref            no damage: the simulation of every clean cell (pex netlists; the
#                        up-shifters' LVS netlists too), kept for the sim kinds; a clean
#                        cell that fails is named (exit 1), as a MISSED line
#   pattern              the pattern checker (checks/pattern_check.sh) fed ideal samples
#                        and the inverted pattern (check.sh fault_pattern), every flop; the
#                        true pattern must pass
# "lvs" = checks/lvs.sh's rule (match uniquely, no property errors), every compare
# in ONE netgen session (checks/damage_lvs.tcl), each cell's clean netlist too; a
# netgen complaint is a failed run, never a catch.  "sim" = the pattern test
# (tests/cases/pattern32.txt, tt, check.sh's bench) for flops, one ngspice run per
# flop; the truth-table test (checks/guard_func.sh tt) for the rest, one ngspice
# run per group of cells with the same number of inputs and supplies (one deck of
# every cell costs 12x more: each cell then runs 16 combinations at the step of the
# slowest).  The clean cells get the same simulation once (kept per cell with a
# stamp of its inputs in build/chk/damage_all/clean_sim, shared by every damage).
# The copies of a damage are planted and extracted once, in
# build/chk/damage_all/plant/DAMAGE, shared by its checks (flock: they may run at
# once; a stamp of every input tells when the copies are stale).
#
# Output: one line per cell, "damage_all: CHECK CELL: caught (...)", "MISSED (...)",
# "not applicable: why", "could not plant: why" or "could not check: why", then a
# summary per check.  Exit 0 = every damaged copy rejected by its check (and every
# clean construction passes); 1 = at least one damaged copy passed (named in the
# summary); 2 = could not run: a missing tool or file, a crash, a failed plant on a
# cell the damage applies to, a tool error (netgen, ngspice, Magic, KLayout), a
# report that cannot be read, a clean reference that fails, or no cell to damage.
# 2 wins over 1 (the run is incomplete); the MISSED cells are named either way.
# Work folder: build/chk/damage_all/KIND[_only_CELL...|_except] (emptied at the start).
set -u
usage() { sed -n '2,/^set -u/p' "$0" | sed -n 's/^# \{0,1\}//p'; }
kind=${1:-}
[ -n "$kind" ] || { usage; exit 2; }
shift
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root" || exit 2
[ -n "${PDK_ROOT:-}" ] || { echo "damage_all: PDK_ROOT not set"; exit 2; }
B=build
W=$B/chk/damage_all
MAGICRC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC="magic -dnull -noconsole -rcfile $MAGICRC"
SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
export OMP_NUM_THREADS=1
# check.sh's pattern bench constants
VDD=0.5 PERIOD=4e-6 PATTERN=tests/cases/pattern32.txt
GAP=20        # um between grid regions: far above any DRC rule's reach

clean_only=0
case $kind in
  spacing_magic|spacing_klayout) dmg=spacing checks=${kind#spacing_} ;;
  lefpin_audit|lefpin_compare)   dmg=lefpin checks=${kind#lefpin_} ;;
  pattern)                       dmg=pattern checks=pattern ;;
  clean_ref)                     dmg=clean checks=ref ;;
  taps_magic|taps_klayout)       dmg=spacing checks=${kind#taps_} clean_only=1 ;;
  contact|swap|lkp|dclk)         dmg=$kind checks="lvs sim" ;;
  vddlrail)                      dmg=$kind checks="lvs sim audit" ;;
  contact_lvs|contact_sim|swap_lvs|swap_sim|lkp_lvs|lkp_sim|dclk_lvs|dclk_sim|vddlrail_lvs|vddlrail_sim|vddlrail_audit)
                                 dmg=${kind%_*} checks=${kind##*_} ;;
  -h|--help) usage; exit 0 ;;
  *) echo "damage_all: unknown KIND '$kind'"; usage; exit 2 ;;
esac

need=(python3)
case $dmg in
  spacing) need+=(magic flock); [ "$checks" = klayout ] && need+=(klayout) ;;
  lefpin)  [ "$checks" = audit ] && need+=(klayout) ;;
  pattern) need+=(iverilog vvp) ;;
  clean)   need+=(flock ngspice iverilog vvp) ;;
  *)       need+=(magic flock netgen ngspice iverilog vvp klayout) ;;
esac
for t in "${need[@]}"; do
    command -v "$t" >/dev/null || { echo "damage_all: $t not on PATH"; exit 2; }
done
[ -s "$MAGICRC" ] || { echo "damage_all: $MAGICRC missing"; exit 2; }

# --only C1,C2 / --except C1,C2: every cell is planted (one shared plant per damage), only
# these / all but these are judged: a cell whose damage the check misses today is a listed
# miss of its own (tests/checks.d/guards.sh, reports/unmet.md), the others must be caught
only= except=
case ${1:-} in
  --only)   only=",${2:?--only needs CELL,...},"; shift 2 ;;
  --except) except=",${2:?--except needs CELL,...},"; shift 2 ;;
esac
if [ $# -gt 0 ]; then cells=("$@"); else cells=($(cd cells && ls -d yafl__* 2>/dev/null | sort)); fi
[ ${#cells[@]} -gt 0 ] || { echo "damage_all: no cells"; exit 2; }
judge=()
for c in "${cells[@]}"; do
    if [ -n "$only" ] && [[ $only != *",$c,"* ]]; then continue; fi
    if [[ $except == *",$c,"* ]]; then echo "damage_all: $kind $c: not judged here (a listed miss, judged by its own check)"; continue; fi
    judge+=("$c")
done
for c in ${only//,/ } ${except//,/ }; do
    [[ " ${cells[*]} " == *" $c "* ]] || { echo "damage_all: $c (--only/--except) is no cell of this run"; exit 2; }
done
[ ${#judge[@]} -gt 0 ] || { echo "damage_all: no cell to judge"; exit 2; }
# one work folder a run: the --only checks of a kind run beside its main check
rid=$kind${only:+_only${only//,/_}}${except:+_except}
rid=${rid%_}
out=$W/$rid
rm -rf "$out"; mkdir -p "$out" || exit 2
for c in "${cells[@]}"; do
    for f in $B/cells/$c/$c.mag $B/cells/$c/$c.gds $B/cells/$c/$c.lef $B/ext/$c/$c.lvs.spice \
             $B/ext/$c/$c.pex.spice cells/$c/$c.cdl cells/$c/$c.v cells/$c/$c.lef; do
        [ -s "$f" ] || { echo "damage_all: $f missing (run make)"; exit 2; }
    done
done

# ---- per-cell facts, from the built LEF and layout --------------------------
is_flop() { case $1 in yafl__tspc*|yafl__tgl*|yafl__df*) return 0 ;; esac; return 1; }
lef_of() { echo $B/cells/$1/$1.lef; }
inputs() { awk '$1=="PIN"{p=$2} $1=="DIRECTION"&&$2=="INPUT"{print p}' "$(lef_of "$1")" | sort | tr '\n' ' '; }
pins() { awk '$1=="PIN"{print $2}' "$(lef_of "$1")" | tr '\n' ' '; }
has_pin() { grep -q "^  PIN $2\$" "$(lef_of "$1")"; }
has_label() { awk -v n="$2" '/^[fr]?label / && $NF==n {f=1} END {exit !f}' $B/cells/$1/$1.mag; }
signal_pins() { awk '$1=="PIN"{p=$2} $1=="USE"&&($2=="SIGNAL"||$2=="CLOCK"){print p}' "$(lef_of "$1")" | sort; }

# fault CELL -> "TOOL FAULT..." for damage_all.tcl plant, or "-" and a reason on
# the next line when the damage does not apply to the cell
fault() {
    local c=$1 ins p
    case $dmg in
      spacing)  echo "plant_fault spacing" ;;
      contact)  ins=$(inputs "$c")
                if [ -z "${ins// /}" ]; then printf -- '-\nno input pin (a tie cell)\n'
                else echo "damage_plant gate_contact first {${ins% }}"; fi ;;
      swap)     if is_flop "$c"; then echo "plant_fault swap_pins D CLK"
                elif has_pin "$c" EN && has_pin "$c" A; then echo "plant_fault swap_pins A EN"
                # isohi (X = A | SLEEP) is symmetric: a swap changes nothing, it gets the cut
                elif has_pin "$c" SLEEP && has_pin "$c" A && [[ $c == yafl__isolo* ]]; then echo "plant_fault swap_pins A SLEEP"
                else p=$(pins "$c"); echo "damage_plant inner_cut first {${p% }}"; fi ;;
      lkp)      if has_label "$c" LKP; then echo "plant_fault cut_contact LKP"
                else printf -- '-\nno LKP label in the layout (only the flops have that node)\n'; fi ;;
      dclk)     if [[ $c == yafl__tspc17v1_* ]]; then echo "plant_fault swap_pins D CLK"
                else printf -- '-\nnot a yafl__tspc17v1_* flop\n'; fi ;;
      vddlrail) if has_pin "$c" VDDL; then echo "damage_plant vddl_rail"
                else printf -- '-\nno VDDL pin\n'; fi ;;
    esac
}

# ---- verdicts ----------------------------------------------------------------
declare -A NC NM NA NP NB MISSED_CELLS
labels=()
verdict() {   # LABEL CELL CLASS TEXT; CLASS caught|missed|na|noplant|broke
    local l=$1 c=$2 k=$3 t=${4:0:240}
    [[ " ${labels[*]} " == *" $l "* ]] || { labels+=("$l"); NC[$l]=0 NM[$l]=0 NA[$l]=0 NP[$l]=0 NB[$l]=0; MISSED_CELLS[$l]=""; }
    case $k in
      caught)  NC[$l]=$((NC[$l] + 1)); echo "damage_all: $l $c: $W_OK${t:+ ($t)}" ;;
      missed)  NM[$l]=$((NM[$l] + 1)); MISSED_CELLS[$l]+=" $c"; echo "damage_all: $l $c: $W_BAD${t:+ ($t)}" ;;
      na)      NA[$l]=$((NA[$l] + 1)); echo "damage_all: $l $c: not applicable: $t" ;;
      noplant) NP[$l]=$((NP[$l] + 1)); echo "damage_all: $l $c: could not plant: $t" ;;
      broke)   NB[$l]=$((NB[$l] + 1)); echo "damage_all: $l $c: could not check: $t" ;;
    esac
}
# the words of a verdict: a damage is caught or MISSED; a clean reference passes or FAILS
W_OK=caught W_BAD=MISSED
[ "$dmg" = clean ] || [ $clean_only = 1 ] && W_OK=passes W_BAD=FAILS
GLOBAL_FAIL=""   # a failure of the whole batch (clean construction, unattributed errors)
finish() {
    local st=0 l n
    [ ${#labels[@]} -gt 0 ] || { echo "damage_all: $kind: no verdicts"; exit 2; }
    for l in "${labels[@]}"; do
        n=$((NC[$l] + NM[$l] + NA[$l] + NP[$l] + NB[$l]))
        echo "damage_all: summary $l: $n cells: ${NC[$l]} $W_OK, ${NM[$l]} $W_BAD, ${NA[$l]} not applicable, ${NP[$l]} could not plant, ${NB[$l]} could not check"
        [ ${NM[$l]} -gt 0 ] && { echo "damage_all: $l $W_BAD on:${MISSED_CELLS[$l]}"; [ $st = 0 ] && st=1; }
        [ $((NP[$l] + NB[$l])) -gt 0 ] && st=2
        [ $((NC[$l] + NM[$l] + NP[$l] + NB[$l])) -gt 0 ] || { echo "damage_all: $l: no cell to damage: proves nothing"; st=2; }
    done
    [ -n "$GLOBAL_FAIL" ] && { echo "damage_all: $kind: $GLOBAL_FAIL"; st=2; }
    case $st in
      0) [ "$dmg" = clean ] || [ $clean_only = 1 ] && echo "damage_all: $kind: PASS: every clean cell passes its $checks check" \
             || echo "damage_all: $kind: PASS: every damaged copy rejected by its check" ;;
      1) [ "$dmg" = clean ] || [ $clean_only = 1 ] && echo "damage_all: $kind: FAIL: a clean cell fails its $checks check" \
             || echo "damage_all: $kind: FAIL: a damaged copy passed its check" ;;
      2) echo "damage_all: $kind: could not run to the end (exit 2)" ;;
    esac
    exit $st
}

# ---- Magic batches -------------------------------------------------------------
# magic_batch MODE LIST LOG: one session over LIST (damage_all.tcl); a crash ends it,
# so the crashed cell is marked and the rest run in a new session.  Fills RES[cell]
# with "ok" / "noplace why" / "failed why".
declare -A RES
magic_batch() {
    local mode=$1 list=$2 log=$3 round=0 c st last todo l
    todo=$list.todo
    cp "$list" "$todo"; : >"$log"
    while [ -s "$todo" ]; do
        round=$((round + 1))
        DA_MODE=$mode DA_LIST=$todo $MAGIC checks/damage_all.tcl </dev/null >"$log.$round" 2>&1
        st=$?
        cat "$log.$round" >>"$log"
        while IFS= read -r l; do
            case $l in
              "damage_all: ok "*)      c=${l#damage_all: ok }; RES[$c]=ok ;;
              "damage_all: noplace "*) c=${l#damage_all: noplace }; RES[${c%%:*}]="noplace ${c#*: }" ;;
              "damage_all: failed "*)  c=${l#damage_all: failed }; RES[${c%%:*}]="failed ${c#*: }" ;;
            esac
        done < <(grep '^damage_all: ' "$log.$round")
        grep -q '^damage_all: end$' "$log.$round" && break
        # the session died: the cell begun last crashed it
        last=$(sed -n 's/^damage_all: begin //p' "$log.$round" | tail -1)
        if [ -z "$last" ] || [ -n "${RES[$last]:-}" ]; then
            echo "damage_all: Magic ($mode) ended (exit $st) outside any cell, see $log" >&2
            for c in $(awk '{print ($1 ~ /^(plant_fault|damage_plant)$/) ? $3 : $2}' "$todo"); do
                [ -n "${RES[$c]:-}" ] || RES[$c]="failed Magic ended (exit $st) before this cell"
            done
            break
        fi
        RES[$last]="failed Magic crashed (exit $st) on this cell"
        awk -v done="$(for c in "${!RES[@]}"; do echo -n "$c "; done)" '
            BEGIN {n = split(done, d, " "); for (i = 1; i <= n; i++) s[d[i]] = 1}
            { c = ($1 ~ /^(plant_fault|damage_plant)$/) ? $3 : $2; if (!(c in s)) print }' "$todo" >"$todo.n"
        mv "$todo.n" "$todo"
        [ $round -lt 100 ] || break
    done
    rm -f "$todo"
}
# messages Magic printed for one cell of a batch log
cell_log() { awk -v c="$2" '$0=="damage_all: begin " c {p=1; next} p && /^damage_all: (ok|noplace|failed|begin) / {p=0} p' "$1"; }

# ext_check CELL MAGDIR EXTDIR KINDS: the checks of checks/extract.sh on a batch's
# netlists (devices present, .subckt ports = the layout's port labels); renames *.tmp
ext_check() {
    local c=$1 magdir=$2 ext=$3 k f ndev sub ports
    ports=$(awk '/^[fr]?label /{n=$NF; next} /^port /{if(n!="")print n} {n=""}' "$magdir/$c.mag" | sort -u | tr '\n' ' ')
    for k in $4; do
        f=$ext/$c.$k.spice.tmp
        [ -s "$f" ] || { echo "$c.$k.spice not written"; return 1; }
        ndev=$(grep -ciE '^x.* sky130_fd_pr__' "$f")
        [ "$ndev" -gt 0 ] || { echo "$c.$k.spice has no devices"; return 1; }
        sub=$(awk -v c="$c" 'tolower($1)==".subckt" && $2==c {p=1; s=""; for(i=3;i<=NF;i++) s=s" "$i; next}
              p && /^\+/ {for(i=2;i<=NF;i++) s=s" "$i; next} p {print s; exit}' "$f" | tr ' ' '\n' | grep -v = | sort -u | tr '\n' ' ')
        # a short between two ports merges them: the vddl_rail copy loses VDDL (into VPWR)
        [ "$dmg" = vddlrail ] && ports=$(echo $ports | tr ' ' '\n' | grep -vx VDDL | tr '\n' ' ')
        [ " $ports" = "$sub" ] || { echo "$c.$k.spice ports '$sub' differ from labels '$ports'"; return 1; }
        mv "$f" "$ext/$c.$k.spice"
    done
}

# ---- the shared plant (+ extraction) of a damage ---------------------------------
# prepare: under $W/plant/$dmg, once per set of inputs; sets P and fills
# PST[cell] = "ok" | "na why" | "noplace why" | "failed why"
declare -A PST PDESC
stamp_of() {   # every input of the plant step
    {
        echo "dmg=$dmg gap=$GAP"
        for c in "${cells[@]}"; do echo "$c $(fault "$c" | tr '\n' ' ')"; sha256sum $B/cells/$c/$c.mag $B/cells/$c/$c.lef; done
        sha256sum checks/damage_all.sh checks/damage_all.tcl checks/plant_fault.tcl checks/damage_plant.tcl checks/extract_steps.tcl \
                  "$MAGICRC" "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"
        magic --version 2>&1 | head -1
    } | sha256sum | cut -d' ' -f1
}
do_prepare() {
    local c f l how bad r
    declare -A ST
    rm -rf "$P"; mkdir -p "$P"
    : >"$P/plant.list"; : >"$P/planted"
    for c in "${cells[@]}"; do
        f=$(fault "$c")
        if [ "$(echo "$f" | head -1)" = - ]; then
            ST[$c]="na $(echo "$f" | sed -n 2p)"
        else
            echo "${f%% *} $B/cells/$c $c $P/cell/$c ${f#* }" >>"$P/plant.list"
        fi
    done
    RES=()
    [ -s "$P/plant.list" ] && magic_batch plant "$P/plant.list" "$P/plant.log"
    : >"$P/extract.list"
    while read -r _ _ c _; do
        l=${RES[$c]:-failed no verdict from Magic}
        if [ "$l" = ok ] && { [ ! -s "$P/cell/$c/$c.mag" ] || [ ! -s "$P/cell/$c/$c.gds" ]; }; then
            l="failed Magic reported a plant but wrote no $c.mag/.gds"
        fi
        ST[$c]=$l
        [ "$l" = ok ] || continue
        echo "$c $(cell_log "$P/plant.log" "$c" | grep -E '^(planted|cut|swapped|damage: (removed|cut|VDDL))' | head -1)" >>"$P/planted"
        # the VDDL short crashes Magic's R+C step (extresist): LVS netlist only, also for sim
        how=both; [ "$dmg" = vddlrail ] && how=lvs
        [ "$dmg" = spacing ] || echo "$P/cell/$c $c $P/ext/$c $how" >>"$P/extract.list"
    done <"$P/plant.list"
    if [ -s "$P/extract.list" ]; then
        RES=()
        magic_batch extract "$P/extract.list" "$P/extract.log"
        while read -r _ c ext how; do
            l=${RES[$c]:-failed no verdict from Magic}
            if [ "$l" = ok ]; then
                bad=$(cell_log "$P/extract.log" "$c" | grep -E "ERROR|^Error|couldn.t be (found|read)" | head -1)
                [ -z "$bad" ] || l="failed extraction: $bad"
            else
                l="failed extraction: ${l#failed }"
            fi
            if [ "$l" = ok ]; then
                r=$(ext_check "$c" "$P/cell/$c" "$ext" "$( [ $how = both ] && echo 'lvs pex' || echo lvs)") || l="failed extraction: $r"
            fi
            ST[$c]=$l
        done <"$P/extract.list"
    fi
    if [ "$dmg" = vddlrail ]; then
        # the copy's own LEF, written by Magic from the damaged layout (for the audit)
        : >"$P/lef.list"
        for c in "${cells[@]}"; do [ "${ST[$c]:-}" = ok ] && echo "$P/cell/$c $c" >>"$P/lef.list"; done
        if [ -s "$P/lef.list" ]; then
            RES=()
            magic_batch lef "$P/lef.list" "$P/lef.log"
            while read -r _ c; do
                l=${RES[$c]:-failed no verdict from Magic}
                [ "$l" = ok ] && [ ! -s "$P/cell/$c/$c.lef" ] && l="failed $c.lef not written"
                [ "$l" = ok ] || ST[$c]="failed LEF of the copy: ${l#failed }"
            done <"$P/lef.list"
        fi
    fi
    for c in "${cells[@]}"; do echo "$c ${ST[$c]:-failed no plant verdict}"; done >"$P/status"
    if [ "$dmg" = spacing ]; then prepare_grids || return 1; fi
    return 0
}
# spacing: every damaged copy, and every clean cell, between kit taps in one grid
# layout each (damage_all.tcl grid)
prepare_grids() {
    local c s t
    : >"$P/grid_damaged.list"; : >"$P/grid_clean.list"
    while read -r c s _; do
        [ "$s" = ok ] || continue
        echo "$c $root/$P/cell/$c" >>"$P/grid_damaged.list"
        echo "$c $root/$B/cells/$c" >>"$P/grid_clean.list"
    done <"$P/status"
    [ -s "$P/grid_damaged.list" ] || return 0
    for t in damaged clean; do
        DA_MODE=grid DA_LIST=$P/grid_$t.list DA_TOP=damage_grid DA_OUT=$P/grid_$t DA_GAP=$GAP \
            $MAGIC checks/damage_all.tcl </dev/null >"$P/grid_$t.log" 2>&1
        [ -s "$P/grid_$t/damage_grid.gds" ] && [ -s "$P/grid_$t/damage_grid.regions" ] \
            || { echo "damage_all: grid ($t) not written, see $P/grid_$t.log"; grep ERROR "$P/grid_$t.log" | head -3; return 1; }
    done
}
prepare() {
    P=$W/plant/$dmg
    mkdir -p $W/plant
    local lock=$W/plant/$dmg.lock stamp try
    exec 9>"$lock"
    for try in 1 2 3; do
        flock -x 9
        stamp=$(stamp_of)
        if [ -s "$P/stamp" ] && [ "$(cat "$P/stamp")" = "$stamp" ]; then
            echo "damage_all: $dmg copies planted before from the same inputs: reused ($P)"
        else
            echo "damage_all: planting $dmg in ${#cells[@]} cells ($P)"
            do_prepare || { echo "damage_all: the $dmg plant failed"; exit 2; }
            echo "$stamp" >"$P/stamp"
        fi
        # shared while this check reads the copies; a rebuild (other inputs) waits
        flock -s 9
        [ "$(cat "$P/stamp" 2>/dev/null)" = "$stamp" ] && break
    done
    [ "$(cat "$P/stamp" 2>/dev/null)" = "$stamp" ] || { echo "damage_all: $P keeps changing under this run"; exit 2; }
    PST=() PDESC=()
    while read -r c s; do PST[$c]=$s; done <"$P/status"
    while read -r c s; do PDESC[$c]=$s; done <"$P/planted"
}
# verdicts of the cells that got no damaged copy; OK_CELLS = the cells that did
planted_cells() {   # LABEL
    local c s
    OK_CELLS=()
    for c in "${judge[@]}"; do
        s=${PST[$c]:-failed not in the plant status}
        case $s in
          ok)         OK_CELLS+=("$c") ;;
          na\ *)      verdict "$1" "$c" na "${s#na }" ;;
          noplace\ *) s=${s#noplace }
                      # damage.sh swap: a pin swap where two inputs differ, else an inner cut
                      [ "$dmg" = swap ] && s+=" (every gate is on a port net) and no asymmetric input pair to swap"
                      verdict "$1" "$c" na "$s" ;;
          *)          verdict "$1" "$c" noplant "${s#failed }" ;;
        esac
    done
}

# ---- checks ---------------------------------------------------------------------
# LVS: damaged and clean netlist of every planted cell, one netgen session
check_lvs() {
    local l=${dmg}_lvs o=$out/lvs c list ok=() tag v why
    mkdir -p "$o"; list=$o/list
    planted_cells $l; ok=("${OK_CELLS[@]}")
    : >"$list"
    for c in "${ok[@]}"; do
        # netgen refuses a .cdl extension: a .spice copy, as checks/lvs.sh
        cp cells/$c/$c.cdl "$o/$c.ref.spice"
        echo "c:$c $c $B/ext/$c/$c.lvs.spice $o/$c.ref.spice $o/$c.clean.lvs.out" >>"$list"
        echo "d:$c $c $P/ext/$c/$c.lvs.spice $o/$c.ref.spice $o/$c.damaged.lvs.out" >>"$list"
    done
    [ -s "$list" ] || return 0
    DL_LIST=$list DL_SETUP=$SETUP netgen -batch source checks/damage_lvs.tcl </dev/null >"$o/netgen.log" 2>&1
    grep -q '^damage_lvs: done' "$o/netgen.log" || echo "damage_all: netgen ended early, see $o/netgen.log"
    python3 checks/damage_all.py lvs "$list" "$o/netgen.log" >"$o/verdicts" || { echo "damage_all: LVS report reader failed"; exit 2; }
    declare -A LV LW
    while read -r tag v why; do LV[$tag]=$v; LW[$tag]=$why; done <"$o/verdicts"
    for c in "${ok[@]}"; do
        case "${LV[c:$c]:-broke}/${LV[d:$c]:-broke}" in
          pass/fail)  verdict $l $c caught "${PDESC[$c]:-}; ${LW[d:$c]}" ;;
          pass/pass)  verdict $l $c missed "LVS passed on the damaged copy" ;;
          fail/*)     verdict $l $c broke "the clean cell already fails LVS (${LW[c:$c]})" ;;
          broke/*)    verdict $l $c broke "clean compare: ${LW[c:$c]:-no verdict}" ;;
          */broke)    verdict $l $c broke "damaged compare: ${LW[d:$c]:-no verdict}" ;;
          *)          verdict $l $c broke "unexpected LVS verdicts ${LV[c:$c]:-?}/${LV[d:$c]:-?}" ;;
        esac
    done
}

# the pattern bench of check.sh (pattern tt) on one netlist: prints the verdict class and why
pattern_run() {   # CELL NETLIST OUTDIR
    local c=$1 net=$2 o=$3 sub msg st
    mkdir -p "$o"
    read -r net sub <<<"$(python3 checks/ctl_wrap.py "$net" "$c" "$o" 2>"$o/ctl_wrap.err")"
    [ -n "${sub:-}" ] || { echo "broke ctl_wrap.py: $(head -1 "$o/ctl_wrap.err")"; return; }
    python3 checks/pattern_deck.py "$net" "$sub" tt $VDD $PERIOD $PATTERN "$o/deck.sp" "$o/samples" >"$o/deck.log" 2>&1 \
        || { echo "broke pattern_deck.py: $(tail -1 "$o/deck.log")"; return; }
    ngspice -b "$o/deck.sp" >"$o/ngspice.log" 2>&1; st=$?
    [ $st = 0 ] || { echo "broke ngspice exit $st (see $o/ngspice.log)"; return; }
    msg=$(bash checks/pattern_check.sh "$o/samples" $PATTERN $VDD "cells/$c/$c.v" 2>&1); st=$?
    echo "$msg" >"$o/pattern_check.log"
    case $st in
      0) echo "pass ${msg##*samples: }" ;;
      1) # wrong or partial levels are a verdict; unreadable samples or a broken model are not
         case $msg in
           *"is between 0.1*VDD and 0.9*VDD"*|*"spice vs model:"*|*"spice vs pattern differ"*)
               echo "fail ${msg##*samples: }" ;;
           *)  echo "broke ${msg#pattern_check: }" ;;
         esac ;;
      *) echo "broke pattern_check.sh exit $st: $msg" ;;
    esac
}
# guard_func.sh tt on a group of SPECs (CELL=NETLIST); prints "CELL pass|fail|broke why"
func_group() {   # TAG OUTDIR SPEC...
    local tag=$1 o=$2 gout msg st c line; shift 2
    gout=$B/chk/guard_func_tt_damage_all_${rid}_$tag
    msg=$(GF_TAG=damage_all_${rid}_$tag bash checks/guard_func.sh tt "$@" 2>&1); st=$?
    rm -rf "$o"; mkdir -p "$(dirname "$o")"
    [ -d "$gout" ] && mv "$gout" "$o"
    mkdir -p "$o"; echo "$msg" >"$o/guard_func.log"
    for s in "$@"; do
        c=${s%%=*}
        if [ $st -ge 2 ]; then echo "$c broke guard_func.sh exit $st: $(echo "$msg" | tail -1)"; continue; fi
        if echo "$msg" | grep -q '^guard_func: ngspice exit'; then
            echo "$c broke ngspice failed in the group run: $(echo "$msg" | grep -A1 '^guard_func: ngspice exit' | tail -1)"; continue
        fi
        line=$(echo "$msg" | grep -E "^guard_func: (ok  |FAIL) $c:" | head -1)
        case $line in
          "guard_func: ok   $c:"*) echo "$c pass ${line#*: }" ;;
          "guard_func: FAIL $c:"*) if [[ $line == *"no sample"* ]]; then echo "$c broke ${line#*$c: }"
                                   else echo "$c fail ${line#*$c: }"; fi ;;
          *) echo "$c broke guard_func printed no verdict for it" ;;
        esac
    done
}
# sim_batch OUTDIR TAG CELL=NETLIST...: flops one pattern run each, other cells
# guard_func.sh in groups (same inputs, same supplies); sets SV[cell] (pass|fail|broke), SW[cell]
declare -A SV SW
sim_batch() {
    local o=$1 tag=$2 c net key v why res s; shift 2
    local -A G
    mkdir -p "$o"
    for s in "$@"; do
        c=${s%%=*} net=${s#*=}
        if is_flop "$c"; then
            read -r v why <<<"$(pattern_run "$c" "$net" "$o/$c")"
            SV[$c]=$v SW[$c]=$why
        else
            key=n$(inputs "$c" | wc -w); has_pin "$c" VDDL && key+=_vddl
            G[$key]+="$s "
        fi
    done
    for key in $(printf '%s\n' "${!G[@]}" | sort); do
        res=$(func_group "${tag}$key" "$o/func_$key" ${G[$key]})
        # one broken netlist must not hide the others: a failed group is re-run cell by cell
        if echo "$res" | grep -q '^[^ ]* broke ' && [ $(echo ${G[$key]} | wc -w) -gt 1 ]; then
            res=""
            for s in ${G[$key]}; do res+=$(func_group "${tag}${key}_${s%%=*}" "$o/func_${key}_${s%%=*}" "$s")$'\n'; done
        fi
        while read -r c v why; do [ -n "$c" ] && { SV[$c]=$v; SW[$c]=$why; }; done <<<"$res"
    done
}
# the same simulation of each clean cell (its build/ext netlist; the LVS netlist where the
# damaged copy has only that), so that a catch is not a cell already failing.  Kept per cell
# in build/chk/damage_all/clean_sim with a stamp of its inputs: every damage shares them,
# and only a changed cell is simulated again.  Sets CREF[cell].
declare -A CREF
clean_ref() {   # NETKIND(pex|lvs) CELL...
    local nk=$1 C=$W/clean_sim c f st shared todo=() line; shift
    mkdir -p "$C/v"
    exec 8>"$W/clean_sim.lock"
    flock -x 8
    shared=$( { sha256sum checks/damage_all.sh checks/guard_func.sh checks/guard_func.py checks/pattern_deck.py \
                  checks/pattern_check.sh checks/ctl_wrap.py $PATTERN tests/cases/tb_pattern.v \
                  char/ngspice_options.spice $B/models/sky130_slim.lib.spice 2>&1; ngspice --version 2>&1 | grep -m1 ngspice; } | sha256sum)
    declare -A ST
    for c in "$@"; do
        f=$B/ext/$c/$c.$nk.spice
        ST[$c]=$( { echo "$shared $nk"; sha256sum "$f" cells/$c/$c.v "$(lef_of "$c")"; } | sha256sum | cut -c1-32)
        # a kept pass or fail is reused; a run that broke is tried again
        if [ -s "$C/v/$c.$nk" ] && [ "$(cut -d' ' -f1 "$C/v/$c.$nk")" = "${ST[$c]}" ] \
           && [[ $(cut -d' ' -f2 "$C/v/$c.$nk") == @(pass|fail) ]]; then continue; fi
        todo+=("$c=$f")
    done
    if [ ${#todo[@]} -gt 0 ]; then
        echo "damage_all: simulating ${#todo[@]} clean cell(s) ($nk netlists) as the reference, kept in $C"
        rm -rf "$C/run_$nk"
        SV=() SW=()
        sim_batch "$C/run_$nk" "clean_${nk}_" "${todo[@]}"
        for s in "${todo[@]}"; do
            c=${s%%=*}
            echo "${ST[$c]} ${SV[$c]:-broke} ${SW[$c]:-no simulation verdict}" >"$C/v/$c.$nk.tmp" && mv "$C/v/$c.$nk.tmp" "$C/v/$c.$nk"
        done
    fi
    for c in "$@"; do read -r _ line <"$C/v/$c.$nk"; CREF[$c]=$line; done
    flock -u 8
}
check_sim() {
    local l=${dmg}_sim o=$out/sim c nk=pex specs=()
    planted_cells $l
    [ ${#OK_CELLS[@]} -gt 0 ] || return 0
    # the vddl_rail copy has its LVS netlist only (Magic crashes in its R+C step)
    [ "$dmg" = vddlrail ] && nk=lvs
    clean_ref $nk "${OK_CELLS[@]}"
    for c in "${OK_CELLS[@]}"; do specs+=("$c=$P/ext/$c/$c.$nk.spice"); done
    SV=() SW=()
    sim_batch "$o" "" "${specs[@]}"
    for c in "${OK_CELLS[@]}"; do
        case ${CREF[$c]%% *} in
          pass) ;;
          fail) verdict $l $c broke "the clean cell already fails: ${CREF[$c]#* }"; continue ;;
          *)    verdict $l $c broke "the clean reference did not run: ${CREF[$c]#* }"; continue ;;
        esac
        case ${SV[$c]:-broke} in
          fail) verdict $l $c caught "${PDESC[$c]:-}; ${SW[$c]}" ;;
          pass) verdict $l $c missed "the damaged copy passes: ${SW[$c]}" ;;
          *)    verdict $l $c broke "${SW[$c]:-no simulation verdict}" ;;
        esac
    done
}

# guard_audit over the copies' views (GDS, Magic's LEF of the copy, LVS netlist) and
# over the clean views: each copy must fail a rule, each clean cell none
check_audit() {
    local l=${dmg}_audit o=$out/audit c t st rules
    planted_cells $l
    [ ${#OK_CELLS[@]} -gt 0 ] || return 0
    for t in clean damaged; do
        mkdir -p "$o/$t"
        for c in "${OK_CELLS[@]}"; do
            if [ $t = clean ]; then echo "$c $B/cells/$c/$c.gds $(lef_of "$c") $B/ext/$c/$c.lvs.spice"
            else echo "$c $P/cell/$c/$c.gds $P/cell/$c/$c.lef $P/ext/$c/$c.lvs.spice"; fi
        done >"$o/$t/manifest"
        GA_MANIFEST=$o/$t/manifest bash checks/guard_audit.sh >"$o/$t/audit.out" 2>&1; st=$?
        [ $st -le 1 ] || { GLOBAL_FAIL="guard_audit on the $t views failed (exit $st), see $o/$t/audit.out"; return; }
    done
    for c in "${OK_CELLS[@]}"; do
        if ! grep -qE "^guard_audit: (ok  |FAIL) $c " "$o/clean/audit.out" || ! grep -qE "^guard_audit: (ok  |FAIL) $c " "$o/damaged/audit.out"; then
            verdict $l $c broke "guard_audit printed no summary line for it"
        elif grep -q "^guard_audit: FAIL $c " "$o/clean/audit.out"; then
            verdict $l $c broke "the clean views already fail the audit: $(grep "^guard_audit: FAIL $c " "$o/clean/audit.out" | sed 's/.* -- //' | tail -1)"
        elif grep -q "^guard_audit: FAIL $c " "$o/damaged/audit.out"; then
            rules=$(grep "^guard_audit: FAIL $c (" "$o/damaged/audit.out" | sed 's/.* -- //')
            verdict $l $c caught "${PDESC[$c]:-}; rules failed: $rules"
        else
            verdict $l $c missed "the damaged views pass every audit rule"
        fi
    done
}

# DRC of the two grids; each damaged region must hold an error, the clean grid none
check_drc() {
    local l=$kind o=$out c n t total ok=()
    planted_cells $l; ok=("${OK_CELLS[@]}")
    [ ${#ok[@]} -gt 0 ] || return 0
    declare -A CNT_damaged CNT_clean OUTSIDE
    local sets="clean damaged"; [ $clean_only = 1 ] && sets=clean
    for t in $sets; do
        mkdir -p "$o/$t"
        if [ "$checks" = magic ]; then
            rm -f "$o/$t/drc.boxes"
            DRC_BOXES=$root/$o/$t/drc.boxes bash checks/drc_magic.sh "$P/grid_$t" damage_grid "$o/$t/drc.rpt" \
                >"$o/$t/drc.out" 2>&1
            st=$?
            cat "$o/$t/drc.out" | head -3
            [ $st -le 1 ] || { GLOBAL_FAIL="Magic DRC of the $t grid failed (exit $st), see $o/$t/drc.out"; return; }
            total=$(sed -n 's/^TOTAL //p' "$o/$t/drc.rpt" 2>/dev/null)
            [ -n "$total" ] || { GLOBAL_FAIL="the $t Magic DRC report has no TOTAL ($o/$t/drc.rpt)"; return; }
            [ -f "$o/$t/drc.boxes" ] || { GLOBAL_FAIL="Magic wrote no error boxes for the $t grid"; return; }
            python3 checks/damage_all.py regions_magic "$P/grid_$t/damage_grid.regions" "$o/$t/drc.boxes" "$total" \
                >"$o/$t/regions" 2>"$o/$t/regions.err" \
                || { GLOBAL_FAIL="the $t Magic report does not add up: $(head -1 "$o/$t/regions.err")"; return; }
        else
            KLAYOUT_THREADS=1 bash checks/drc_klayout.sh "$P/grid_$t/damage_grid.gds" damage_grid "$o/$t/drc.lyrdb" \
                >"$o/$t/drc.out" 2>&1
            st=$?
            head -3 "$o/$t/drc.out"
            [ $st -le 1 ] || { GLOBAL_FAIL="KLayout DRC of the $t grid failed (exit $st), see $o/$t/drc.out"; return; }
            total=$(sed -n 's/^TOTAL //p' "$o/$t/drc.lyrdb.count" 2>/dev/null)
            [ -n "$total" ] || { GLOBAL_FAIL="the $t KLayout report has no TOTAL"; return; }
            python3 checks/damage_all.py regions_klayout "$P/grid_$t/damage_grid.regions" "$o/$t/drc.lyrdb" damage_grid \
                >"$o/$t/regions" 2>"$o/$t/regions.err" \
                || { GLOBAL_FAIL="the $t KLayout report could not be read: $(head -1 "$o/$t/regions.err")"; return; }
            n=$(awk '$1=="region"{s+=$3} $1=="outside"{s+=$2} END{print s+0}' "$o/$t/regions")
            [ "$n" = "$total" ] || { GLOBAL_FAIL="the $t KLayout report: $n items placed, TOTAL $total"; return; }
        fi
        while read -r a c n; do
            [ "$a" = region ] && eval "CNT_$t[\$c]=\$n"
            [ "$a" = outside ] && OUTSIDE[$t]=$c
        done <"$o/$t/regions"
    done
    local bad=""
    [ "${OUTSIDE[clean]:-0}" = 0 ] || bad="the clean grid has ${OUTSIDE[clean]} error(s) outside the regions of the cells: the construction is not clean; "
    [ "${OUTSIDE[damaged]:-0}" = 0 ] || bad+="the damaged grid has ${OUTSIDE[damaged]} error(s) in no region of a cell (see $o/damaged/regions.err)"
    [ -z "$bad" ] || GLOBAL_FAIL=$bad
    if [ $clean_only = 1 ]; then
        # the clean cells between taps: each region must be free of errors
        for c in "${ok[@]}"; do
            case ${CNT_clean[$c]:-x} in
              0) verdict $l $c caught "0 errors between kit taps" ;;
              x) verdict $l $c broke "no count for its region" ;;
              *) verdict $l $c missed "${CNT_clean[$c]} DRC error(s) between kit taps ($o/clean)" ;;
            esac
        done
        return
    fi
    for c in "${ok[@]}"; do
        if [ "${CNT_clean[$c]:-x}" != 0 ]; then
            verdict $l $c broke "the clean cell between taps already has ${CNT_clean[$c]:-?} DRC error(s)"
        elif [ "${CNT_damaged[$c]:-0}" -gt 0 ]; then
            verdict $l $c caught "${CNT_damaged[$c]} error(s) in its region; ${PDESC[$c]:-}"
        else
            verdict $l $c missed "no DRC error in its region"
        fi
    done
}

# ---- LEF pin damage -------------------------------------------------------------
# the first signal pin in sorted order; its li1 RECTs moved 0.46 um right (damage.sh lefpin)
lefpin_plant() {
    local c pin
    mkdir -p "$out/lef"
    for c in "${judge[@]}"; do
        pin=$(signal_pins "$c" | head -1)
        if [ -z "$pin" ]; then verdict $kind $c na "no signal pin in the LEF"; continue; fi
        awk -v pin="$pin" '
            $1=="PIN" {inpin = ($2==pin)} $1=="END" && $2==pin {inpin=0}
            $1=="LAYER" {layer=$2}
            inpin && layer=="li1" && $1=="RECT" {
                sub(/RECT.*/, sprintf("RECT %.3f %.3f %.3f %.3f ;", $2+0.46, $3, $4+0.46, $5)); n++ }
            {print} END {if (!n) exit 3}' "$(lef_of "$c")" >"$out/lef/$c.lef" \
            || { verdict $kind $c noplant "pin $pin has no li1 RECT"; continue; }
        echo "$c $pin" >>"$out/lefpin.list"
    done
}
check_lefpin() {
    local c pin t st n
    lefpin_plant
    [ -s "$out/lefpin.list" ] || return 0
    if [ "$checks" = compare ]; then
        while read -r c pin; do
            # the lef_<cell> check: committed LEF = the one Magic regenerates; the damaged LEF stands for the committed one
            if ! cmp -s cells/$c/$c.lef "$(lef_of "$c")"; then verdict $kind $c broke "the clean committed LEF already differs from the regenerated one"
            elif cmp -s "$out/lef/$c.lef" "$(lef_of "$c")"; then verdict $kind $c missed "pin $pin moved, yet the LEF compares equal"
            else verdict $kind $c caught "pin $pin li1 moved 0.46 um: differs from the regenerated LEF"; fi
        done <"$out/lefpin.list"
        return
    fi
    # audit: one guard_audit run over the clean views, one over the damaged LEFs
    for t in clean damaged; do
        mkdir -p "$out/$t"
        while read -r c pin; do
            lef=$(lef_of "$c"); [ $t = damaged ] && lef=$out/lef/$c.lef
            echo "$c $B/cells/$c/$c.gds $lef $B/ext/$c/$c.lvs.spice"
        done <"$out/lefpin.list" >"$out/$t/manifest"
        GA_MANIFEST=$out/$t/manifest bash checks/guard_audit.sh >"$out/$t/audit.out" 2>&1; st=$?
        [ $st -le 1 ] || { GLOBAL_FAIL="guard_audit on the $t LEFs failed (exit $st), see $out/$t/audit.out"; return; }
    done
    while read -r c pin; do
        if ! grep -qE "^guard_audit: (ok  |FAIL) $c " "$out/clean/audit.out" || ! grep -qE "^guard_audit: (ok  |FAIL) $c " "$out/damaged/audit.out"; then
            verdict $kind $c broke "guard_audit printed no summary line for it"
        elif grep -q "^guard_audit: FAIL $c lef_pin_shape:" "$out/clean/audit.out"; then
            verdict $kind $c broke "the clean LEF already fails lef_pin_shape"
        elif grep -q "^guard_audit: FAIL $c lef_pin_shape:" "$out/damaged/audit.out"; then
            n=$(grep -c "^guard_audit: FAIL $c lef_pin_shape:" "$out/damaged/audit.out")
            verdict $kind $c caught "pin $pin: $n lef_pin_shape failure(s)"
        else
            verdict $kind $c missed "pin $pin moved, lef_pin_shape passes"
        fi
    done <"$out/lefpin.list"
}

# ---- the pattern checker fed the inverted pattern ----------------------------------
check_pattern() {
    local c msg st
    tr -cd 01 <$PATTERN | fold -w1 | awk -v v=$VDD '{print NR-1, $1*v}' >"$out/samples"
    tr 01 10 <$PATTERN >"$out/inverted.txt"
    for c in "${judge[@]}"; do
        is_flop "$c" || { verdict $kind $c na "not a flop (no pattern test)"; continue; }
        # the checker must pass ideal samples against the true pattern, else a failure proves nothing
        msg=$(bash checks/pattern_check.sh "$out/samples" $PATTERN $VDD cells/$c/$c.v 2>&1); st=$?
        [ $st = 0 ] || { verdict $kind $c broke "ideal samples fail the true pattern: $msg"; continue; }
        msg=$(bash checks/pattern_check.sh "$out/samples" "$out/inverted.txt" $VDD cells/$c/$c.v 2>&1); st=$?
        case $st/$msg in
          1/*"spice vs model:"*|1/*"spice vs pattern differ"*) verdict $kind $c caught "${msg##*samples: }" ;;
          0/*) verdict $kind $c missed "the inverted pattern passes: $msg" ;;
          *)   verdict $kind $c broke "pattern_check.sh exit $st: $msg" ;;
        esac
    done
}

# the clean reference of every cell at once (the simulation the sim kinds compare with),
# listed early in CI so that the sim kinds find it made instead of waiting on its lock
check_clean_ref() {
    local c nk
    for nk in pex lvs; do
        local sel=()
        for c in "${judge[@]}"; do
            # the LVS netlist is the reference of the up-shifters only (vddlrail_sim)
            [ $nk = lvs ] && ! has_pin "$c" VDDL && continue
            sel+=("$c")
        done
        [ ${#sel[@]} -gt 0 ] || continue
        CREF=()
        clean_ref $nk "${sel[@]}"
        for c in "${sel[@]}"; do
            case ${CREF[$c]%% *} in
              pass) verdict clean_ref_$nk $c caught "the clean cell passes: ${CREF[$c]#* }" ;;
              fail) verdict clean_ref_$nk $c missed "the clean cell fails: ${CREF[$c]#* }" ;;
              *)    verdict clean_ref_$nk $c broke "${CREF[$c]#* }" ;;
            esac
        done
    done
}

case $dmg in
  clean)   check_clean_ref ;;
  lefpin)  check_lefpin ;;
  pattern) check_pattern ;;
  spacing) prepare; check_drc ;;
  *)       prepare
           for k in $checks; do case $k in lvs) check_lvs ;; sim) check_sim ;; audit) check_audit ;; esac; done ;;
esac
finish
