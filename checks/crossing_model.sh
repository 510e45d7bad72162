#!/bin/sh
# crossing_model.sh MODEL_V CELL [invert]
# Runs tests/cases/crossing_tb.v on the cell's Verilog model under Icarus,
# without and with -DUSE_POWER_PINS, and compares every line with the
# shifter's function:
#   powered (VDDL = 1)          X = A            (lsup)   X = A & EN   (lsupen)
#   VDDL = 0 (power pins only)  X = x            (lsup)   X = 0 if EN = 0, else x
# "invert" flips the expected X (0<->1): the planted fault of this check.
# Exit 0 pass, 1 mismatch, 2 tool failure.
set -u
[ $# -ge 2 ] || { echo "usage: $0 MODEL_V CELL [invert]" >&2; exit 2; }
model=$1 cell=$2 inv=${3:-}
here=$(cd "$(dirname "$0")" && pwd)
tb=$(dirname "$here")/tests/cases/crossing_tb.v
[ -r "$model" ] && [ -r "$tb" ] || { echo "crossing_model: cannot read $model or $tb" >&2; exit 2; }
case $cell in *lsupen_*) en=1 ;; *lsup_*) en=0 ;; *) echo "crossing_model: not a shifter: $cell" >&2; exit 2 ;; esac
root=$(dirname "$here")
mkdir -p "$root/build/tmp"
tmp=$(mktemp -d "$root/build/tmp/crossing_model.XXXXXX") || exit 2
trap 'rm -rf "$tmp"' EXIT INT TERM
rc=0
for pw in 0 1; do
    flags="-DCELL=$cell"
    [ $en = 1 ] && flags="$flags -DHAS_EN"
    [ $pw = 1 ] && flags="$flags -DUSE_POWER_PINS"
    iverilog -g2012 $flags -o "$tmp/tb.vvp" "$model" "$tb" >"$tmp/iv.log" 2>&1 ||
        { cat "$tmp/iv.log" >&2; echo "crossing_model: iverilog failed ($flags)" >&2; exit 2; }
    vvp -n "$tmp/tb.vvp" >"$tmp/out.log" 2>&1 || { cat "$tmp/out.log" >&2; exit 2; }
    awk -v en=$en -v pw=$pw -v inv="$inv" -v cell="$cell" '
        $1 == "done" { done = $2; next }
        NF == 4 {
            a = $1; e = $2; v = $3; x = $4; n++
            if (v == 1) want = (en ? (a == 1 && e == 1) : (a == 1)) ? "1" : "0"
            else        want = (en && e == 0) ? "0" : "x"
            if (inv != "" && want != "x") want = (want == "1") ? "0" : "1"
            if (x != want) { printf "crossing_model: %s (power pins %d): A=%s EN=%s VDDL=%s gives X=%s, expected %s\n", cell, pw, a, e, v, x, want; bad++ }
        }
        END {
            nexp = 2 * (en ? 2 : 1) * (pw ? 2 : 1)
            if (done != nexp || n != nexp) { print "crossing_model: " cell ": bench printed " n " lines, expected " nexp; exit 2 }
            if (bad) exit 1
            printf "crossing_model: %s (power pins %d): %d/%d lines as expected\n", cell, pw, n, nexp
        }' "$tmp/out.log"
    st=$?
    [ $st -eq 2 ] && exit 2
    [ $st -ne 0 ] && rc=1
done
exit $rc
