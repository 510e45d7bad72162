#!/bin/bash
# guard_func.sh CORNER [CELL[=PEX_NETLIST[=LEF]]]... -- truth table of every
# combinational cell (not flops: they have the pattern test) on its R+C
# extracted netlist at CORNER (tt, ss), 25 C, one ngspice run per group of cells
# with the same number of inputs, against its Verilog model in Icarus
# (checks/guard_func.py writes deck and bench).
# Default cells: every cells/yafl__* that is not a flop (tspc*, tgl*).
# Exit 0 pass, 1 a wrong or partial level, 2 tool/input failure.
set -u
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
corner=${1:?usage: guard_func.sh CORNER [CELL[=NETLIST[=LEF]]]...}; shift
args=("$@")
if [ ${#args[@]} -eq 0 ]; then
    for c in $(cd cells && ls -d yafl__* 2>/dev/null | sort); do
        case $c in yafl__tspc*|yafl__tgl*|yafl__df*) ;; *) args+=("$c") ;; esac
    done
fi
out=build/chk/guard_func_$corner${GF_TAG:+_$GF_TAG}
rm -rf "$out"; mkdir -p "$out"
if [ ${#args[@]} -eq 0 ]; then echo "guard_func: no combinational cells yet: nothing to test"; exit 0; fi
specs=() models=()
for a in "${args[@]}"; do
    IFS='=' read -r c net lef <<< "$a"
    net=${net:-build/ext/$c/$c.pex.spice}; lef=${lef:-build/cells/$c/$c.lef}
    for f in "$net" "$lef" "cells/$c/$c.v"; do
        [ -s "$f" ] || { echo "guard_func: $f missing" >&2; exit 2; }
    done
    specs+=("$c:$net:$lef"); models+=("cells/$c/$c.v")
done
# one ngspice run per group of cells with the same number of inputs: a deck runs every
# cell through the combinations of its widest cell (2^n steps of STEP), so a deck of all
# cells costs about 12x the groups (measured: 371 s against 29 s at tt)
declare -A grp gmod
for i in "${!specs[@]}"; do
    IFS=':' read -r c net lef <<< "${specs[$i]}"
    n=$(awk '$1=="PIN"{p=$2} $1=="DIRECTION"&&$2=="INPUT"{k++} END{print k+0}' "$lef")
    grp[$n]+="${specs[$i]} "; gmod[$n]+="${models[$i]} "
done
st_all=0
for n in $(printf '%s\n' "${!grp[@]}" | sort -n); do
    g=$out/in$n; mkdir -p "$g"
    python3 checks/guard_func.py deck "$corner" "$g" ${grp[$n]} || exit 2
    iverilog -g2012 -o "$g/tb.vvp" ${gmod[$n]} "$g/tb.v" >"$g/iverilog.log" 2>&1 \
        || { cat "$g/iverilog.log"; echo "guard_func: iverilog failed"; exit 2; }
    vvp -n "$g/tb.vvp" >"$g/model.txt" 2>&1 && grep -q '^done' "$g/model.txt" \
        || { tail "$g/model.txt"; echo "guard_func: vvp failed"; exit 2; }
    ngspice -b "$g/deck.sp" >"$g/ngspice.log" 2>&1
    st=$?
    # a netlist ngspice cannot simulate is a failed cell, not a tool failure: the
    # compare then finds no samples and names the cell
    [ $st -eq 0 ] || { echo "guard_func: ngspice exit $st (see $g/ngspice.log):"; grep -iE "error|singular" "$g/ngspice.log" | head -5; }
    python3 checks/guard_func.py compare "$g"; st=$?
    [ $st -gt $st_all ] && st_all=$st
done
exit $st_all
