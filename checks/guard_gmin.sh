#!/bin/bash
# guard_gmin.sh [--selftest] -- every ngspice deck of the kit runs with the shared
# options (char/ngspice_options.spice) and those set gmin <= 1e-15 S (issue 10: at
# 0.5 V the default 1e-12 S is as large as the currents the benches judge), on the
# kit's model library (build/models/sky130_slim.lib.spice, mk/models.mk).
#   A deck writer is any committed source that writes a `.lib` line; each must
#   include char/ngspice_options.spice and name sky130_slim.lib.spice, and no
#   source may set gmin or rshunt to a value above the floor itself.
#   --selftest  a copy of the tree with (a) one writer's include removed and
#               (b) gmin raised to 1e-12 must both fail: exit 0 = both caught.
# Exit 0 pass, 1 fail.
set -u
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
FLOOR=1e-15

check_tree() {   # check_tree DIR -> prints findings, exit 0 clean / 1 fault
    local d=$1 bad=0 f v g
    local opt=$d/char/ngspice_options.spice
    g=$(sed -n 's/^\.option.*gmin=\([0-9.eE+-]*\).*/\1/Ip' "$opt" 2>/dev/null | head -1)
    if [ -z "$g" ]; then echo "guard_gmin: $opt sets no gmin"; bad=1
    elif ! awk -v v="$g" -v f=$FLOOR 'BEGIN { exit !(v + 0 > 0 && v + 0 <= f + 0) }'; then
        echo "guard_gmin: gmin=$g in char/ngspice_options.spice is above $FLOOR"; bad=1
    fi
    local n=0
    while IFS= read -r f; do
        n=$((n + 1))
        grep -q 'ngspice_options\.spice' "$d/$f" || { echo "guard_gmin: $f writes a deck without char/ngspice_options.spice"; bad=1; }
        grep -q 'sky130_slim\.lib\.spice' "$d/$f" || { echo "guard_gmin: $f writes a deck without the kit's model library"; bad=1; }
    done < <(cd "$d" && grep -rlE --exclude-dir=build --exclude-dir=.git --exclude='*.md' --exclude=guard_gmin.sh \
                 --exclude='slimlib*' --exclude='*.pyc' '\.lib [{%]' . | sed 's|^\./||' | sort)
    [ $n -gt 0 ] || { echo "guard_gmin: no deck writer found"; bad=1; }
    # a larger gmin or rshunt conductance set anywhere else would override the floor
    while IFS=: read -r f l v; do
        awk -v v="$v" -v f=$FLOOR 'BEGIN { exit !(v + 0 > f + 0) }' &&
            { echo "guard_gmin: $f:$l sets gmin=$v"; bad=1; }
    done < <(cd "$d" && grep -rnoI --exclude-dir=build --exclude-dir=.git --exclude='*.md' --exclude=guard_gmin.sh \
                 'gmin=[0-9.eE+-]*' . | sed 's|^\./||; s|gmin=||')
    while IFS=: read -r f l v; do
        awk -v v="$v" -v f=$FLOOR 'BEGIN { exit !(1 / v > f + 0) }' &&
            { echo "guard_gmin: $f:$l sets rshunt=$v (conductance above $FLOOR S)"; bad=1; }
    done < <(cd "$d" && grep -rnoI --exclude-dir=build --exclude-dir=.git --exclude='*.md' --exclude=guard_gmin.sh \
                 'rshunt=[0-9.eE+-]*' . | sed 's|^\./||; s|rshunt=||')
    [ $bad = 0 ] && echo "guard_gmin: PASS ($n deck writers include char/ngspice_options.spice, gmin=$g)"
    return $bad
}

if [ "${1:-}" = --selftest ]; then
    mkdir -p build/tmp
    t=$(mktemp -d build/tmp/guard_gmin.XXXXXX); trap 'rm -rf "$t"' EXIT
    caught=0
    for fault in include gmin; do
        rm -rf "$t/tree"; mkdir -p "$t/tree"
        git ls-files -z --cached --others --exclude-standard | tar -c --null -T - | tar -x -C "$t/tree"
        case $fault in
          include) sed -i '/ngspice_options\.spice/d' "$t/tree/checks/pattern_deck.py" ;;
          gmin)    sed -i 's/gmin=1e-15/gmin=1e-12/' "$t/tree/char/ngspice_options.spice" ;;
        esac
        if check_tree "$t/tree" >"$t/$fault.log"; then
            echo "guard_gmin selftest: fault '$fault' NOT caught"; cat "$t/$fault.log"
        else
            echo "guard_gmin selftest: fault '$fault' caught: $(grep -v PASS "$t/$fault.log" | head -1)"
            caught=$((caught + 1))
        fi
    done
    [ $caught = 2 ]; exit $?
fi
check_tree "$root"
