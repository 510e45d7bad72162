#!/bin/bash
# gates_check.sh KIND [CELL...] -- family checks of the 0.5 V simple gates
# (clkinv, clkbuf, buf, isolo, isohi); exit 0 pass, 1 fail, 2 tool/input failure.
# CELLs default to every gate cell in cells/.  All cells of a corner run in
# one ngspice session (checks/gates_deck.py writes it, gates_eval.py judges).
#
#   func_tt  func_ss   R+C extraction at 0.5 V, 25 C: truth table against the
#                      Verilog model with full levels (<0.1/>0.9 VDD), delays,
#                      static current of every state below the leakage bound;
#                      at tt also tplh/tphl of clkinv/clkbuf in [0.8, 1.25]
#   float_tt float_ss  isolation cells, SLEEP=VPWR, A only through 1 Gohm to a
#                      source swept 0..1.8 V: clamp held, I(VPWR) below the bound
#   fault_*            a damaged copy the named check must reject (exit 1):
#     fault_lvs_isolo / fault_lvs_isohi  A and SLEEP pin labels swapped -> LVS
#     fault_func_tt    isolo_1 with A and SLEEP swapped -> func_tt
#     fault_func_ss    clkbuf_1 with every contact of N1 cut -> func_ss
#     fault_float      isolo_1 with A and SLEEP swapped -> float_tt
#     fault_balance    clkinv_1 extraction with its pfet width halved -> func_tt balance
set -u
kind=${1:?kind}; shift
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root" || exit 2
B=build
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
VDD=0.5
BALANCE="0.8 1.25"        # tplh/tphl of the clock cells at tt: within +-25 %
out=$B/chk/gates_$kind
rm -rf "$out"; mkdir -p "$out" "$B/tmp"
export GATES_TMP=$root/$B/tmp

cells=("$@")
if [ ${#cells[@]} -eq 0 ]; then
    mapfile -t cells < <(cd cells && ls -d yafl__clkinv_* yafl__clkbuf_* yafl__buf_* \
                                          yafl__isolo_* yafl__isohi_* 2>/dev/null | sort)
fi
isos=(); for c in "${cells[@]}"; do case $c in yafl__iso*) isos+=("$c") ;; esac; done

# run MODE CORNER DIR [--balance] NETLIST:CELL...  -> deck, ngspice, verdict
run() {
    local mode=$1 corner=$2 dir=$3; shift 3
    local bal=()
    if [ "${1:-}" = --balance ]; then bal=(--balance $BALANCE); shift; fi
    [ $# -gt 0 ] || { echo "gates_check: no cells for $mode"; return 2; }
    python3 checks/gates_deck.py "$mode" "$corner" $VDD "$dir" "$@" || return 2
    ngspice -b "$dir/deck.sp" >"$dir/ngspice.log" 2>&1 ||
        { echo "gates_check: ngspice failed, see $dir/ngspice.log"; tail -5 "$dir/ngspice.log"; return 2; }
    python3 checks/gates_eval.py "$dir" "${bal[@]}" --cdl-dir cells
}
pex() {   # NETLIST:CELL specs of the built extractions
    local c
    for c in "$@"; do
        [ -s "$B/ext/$c/$c.pex.spice" ] || { echo "gates_check: $B/ext/$c/$c.pex.spice missing (make ext)" >&2; return 2; }
        echo "$B/ext/$c/$c.pex.spice:$c"
    done
}
expect1() {
    "$@"; local st=$?
    if [ $st -eq 1 ]; then echo "fault caught"; return 0; fi
    echo "fault NOT caught (exit $st)"; return 1
}
# damage CELL FAULT: damaged copy in $out/cell, extracted into $out/ext
damage() {
    PF_MAGDIR=$B/cells/$1 PF_CELL=$1 PF_OUT=$out/cell FAULT="$2" \
        $MAGIC checks/plant_fault.tcl </dev/null >"$out/plant.log" 2>&1 \
        && [ -f "$out/cell/$1.mag" ] || { echo "could not plant '$2' in $1 (see $out/plant.log)"; exit 2; }
    bash checks/extract.sh "$out/cell" "$1" "$out/ext" >/dev/null || { echo "extraction of the damaged $1 failed"; exit 2; }
}

case $kind in
  func_tt)  specs=$(pex "${cells[@]}") || exit 2; run func tt "$out" --balance $specs ;;
  func_ss)  specs=$(pex "${cells[@]}") || exit 2; run func ss "$out" $specs ;;
  float_tt|float_ss)
            [ ${#isos[@]} -gt 0 ] || { echo "gates_check: no isolation cells"; exit 2; }
            specs=$(pex "${isos[@]}") || exit 2; run float "${kind#float_}" "$out" $specs ;;
  fault_lvs_isolo|fault_lvs_isohi)
            c=yafl__${kind#fault_lvs_}_1
            damage $c "swap_pins A SLEEP"
            expect1 bash checks/lvs.sh "$out/ext/$c.lvs.spice" cells/$c/$c.cdl $c "$out/lvs" ;;
  fault_func_tt)
            c=yafl__isolo_1; damage $c "swap_pins A SLEEP"
            expect1 run func tt "$out/sim" --balance "$out/ext/$c.pex.spice:$c" ;;
  fault_func_ss)
            c=yafl__clkbuf_1; damage $c "cut_contact N1"
            expect1 run func ss "$out/sim" "$out/ext/$c.pex.spice:$c" ;;
  fault_float)
            c=yafl__isolo_1; damage $c "swap_pins A SLEEP"
            expect1 run float tt "$out/sim" "$out/ext/$c.pex.spice:$c" ;;
  fault_balance)
            # netlist-level damage: every pfet of the extracted clkinv_1 at half width
            c=yafl__clkinv_1; mkdir -p "$out/ext"
            n=$(grep -ciE '^x.*sky130_fd_pr__pfet_01v8 .*w=0\.84' "$B/ext/$c/$c.pex.spice")
            [ "$n" -gt 0 ] || { echo "no pfet w=0.84 in $B/ext/$c/$c.pex.spice"; exit 2; }
            sed -E '/sky130_fd_pr__pfet_01v8 /s/w=0\.84/w=0.42/' "$B/ext/$c/$c.pex.spice" >"$out/ext/$c.pex.spice"
            echo "halved $n pfet(s) of $c"
            expect1 run func tt "$out/sim" --balance "$out/ext/$c.pex.spice:$c" ;;
  *) echo "gates_check.sh: unknown kind '$kind'" >&2; exit 2 ;;
esac
