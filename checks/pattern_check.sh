#!/bin/sh
# pattern_check.sh SAMPLES PATTERN VDD MODEL_V
#
# Compares three bit sequences and prints a one-line verdict:
#   pattern : the '0'/'1' characters of PATTERN (same rule as pattern_deck.py)
#   spice   : SAMPLES from the pattern_deck.py ngspice run ("k v(Q)" per line)
#   model   : tests/cases/tb_pattern.v run on MODEL_V under Icarus, both
#             without and with -DUSE_POWER_PINS (the two must agree)
# Exit 0 only if all agree bit for bit and every sample 0..N-1 is present.
#
# Threshold rule: "held the right state" means a full logic level.  A sample
# counts as 1 only if v > 0.9*VDD and as 0 only if v < 0.1*VDD; anything in
# between (or a non-numeric / missing / duplicated sample) is a failure.
set -u
me=pattern_check
[ $# -eq 4 ] || { echo "usage: $0 SAMPLES PATTERN VDD MODEL_V" >&2; exit 2; }
samples=$1 pattern=$2 vdd=$3 model=$4
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
tb=$root/tests/cases/tb_pattern.v

fail() { echo "$me: FAIL $samples: $*"; exit 1; }

for f in "$samples" "$pattern" "$model" "$tb"; do
    [ -r "$f" ] || fail "cannot read $f"
done
case $vdd in ''|*[!0-9.eE+-]*) fail "VDD '$vdd' is not a number" ;; esac

mkdir -p "$root/build/tmp"
tmp=$(mktemp -d "$root/build/tmp/pattern_check.XXXXXX") || exit 2
trap 'rm -rf "$tmp"' EXIT INT TERM

# pattern bits, one string
pat=$(tr -cd 01 < "$pattern")
n=${#pat}
[ "$n" -gt 0 ] || fail "no bits in $pattern"

# spice: threshold; report the first offending line on stderr-free stdout
spice=$(awk -v vdd="$vdd" -v n="$n" '
    function bad(msg) { print "ERR " msg; err = 1; exit }
    NF == 0 { next }
    NF != 2 || $1 !~ /^[0-9]+$/ { bad("malformed sample line " NR ": " $0) }
    $2 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ { bad("sample " $1 " not a number: " $2) }
    {
        k = $1 + 0; v = $2 + 0
        if (k >= n) bad("sample index " k " beyond pattern length " n)
        if (k in s) bad("duplicate sample " k)
        if (v > 0.9 * vdd) s[k] = 1
        else if (v < 0.1 * vdd) s[k] = 0
        else bad("sample " k " v(Q)=" $2 " is between 0.1*VDD and 0.9*VDD")
    }
    END {
        if (err) exit
        out = ""
        for (k = 0; k < n; k++) {
            if (!(k in s)) { print "ERR missing sample " k " (have " length(s) " of " n ")"; exit }
            out = out s[k]
        }
        print out
    }' "$samples")
case $spice in ERR*) fail "${spice#ERR }" ;; esac

# model: Icarus, without and with power pins
run_model() {  # $1 = tag, $2.. = extra iverilog flags
    tag=$1; shift
    # the DUT module is the model file's name (cells/<cell>/<cell>.v)
    iverilog -g2012 -DDUT="$(basename "$model" .v)" "$@" -o "$tmp/tb_$tag.vvp" "$model" "$tb" > "$tmp/iv_$tag.log" 2>&1 ||
        { cat "$tmp/iv_$tag.log" >&2; echo "ERR iverilog ($tag) failed"; return; }
    vvp -n "$tmp/tb_$tag.vvp" +pattern="$pattern" > "$tmp/vvp_$tag.log" 2>&1 ||
        { cat "$tmp/vvp_$tag.log" >&2; echo "ERR vvp ($tag) failed"; return; }
    awk -v n="$n" '
        /^[0-9]+ [01xz]$/ { if (!($1 in s)) { s[$1] = $2; c++ } ; next }
        /^done / { done = $2 }
        END {
            if (done != n) { print "ERR bench read " done+0 " bits, pattern has " n; exit }
            out = ""
            for (k = 0; k < n; k++) {
                if (!(k in s)) { print "ERR model missing bit " k; exit }
                out = out s[k]
            }
            print out
        }' "$tmp/vvp_$tag.log"
}
m_nopwr=$(run_model nopwr)
case $m_nopwr in ERR*) fail "model: ${m_nopwr#ERR }" ;; esac
m_pwr=$(run_model pwr -DUSE_POWER_PINS)
case $m_pwr in ERR*) fail "model(USE_POWER_PINS): ${m_pwr#ERR }" ;; esac

# first differing position of two equal-length strings
firstdiff() { awk -v a="$1" -v b="$2" 'BEGIN { for (i = 1; i <= length(a); i++) if (substr(a,i,1) != substr(b,i,1)) { print i-1; exit } }'; }
count() { awk -v a="$1" -v b="$2" 'BEGIN { c = 0; for (i = 1; i <= length(a); i++) if (substr(a,i,1) != substr(b,i,1)) c++; print c }'; }

[ "$m_nopwr" = "$m_pwr" ] ||
    fail "model with/without power pins differ at bit $(firstdiff "$m_nopwr" "$m_pwr")"
[ "$m_nopwr" = "$pat" ] ||
    fail "model vs pattern: $(count "$m_nopwr" "$pat")/$n bits differ, first at bit $(firstdiff "$m_nopwr" "$pat")"
[ "$spice" = "$m_nopwr" ] ||
    fail "spice vs model: $(count "$spice" "$m_nopwr")/$n bits differ, first at bit $(firstdiff "$spice" "$m_nopwr") (spice=$spice model=$m_nopwr)"
[ "$spice" = "$pat" ] || fail "spice vs pattern differ"   # implied by the above; kept explicit
echo "$me: PASS $samples: $n/$n bits, spice = model = pattern (VDD=$vdd, levels <0.1/>0.9 VDD)"
