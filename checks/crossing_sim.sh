#!/bin/bash
# crossing_sim.sh CELL CORNER NETLIST OUTDIR
# Characterise an up-shifter (yafl__lsup_* / yafl__lsupen_*) with ngspice on
# NETLIST (the R+C extraction or the hand CDL) at CORNER, 25 C, and judge it.
# The deck (checks/crossing_deck.py) says what is simulated.  Limits:
#   levels   X >= 1.71 V (high) and <= 0.09 V (low): 1.8 V +- 5 % of swing,
#            at the end of every 2 us half period (VDDL = 0.5 V) and in DC
#   static   |I(VPWR)| + |I(VDDL)| + |I(A)| of the cell < 1 nA in every DC
#            steady state (A = 0, A = VDDL; lsupen also EN = 0 with A = 0,
#            A = VDDL, VDDL = 0 V, and A floating through 1 Gohm, swept
#            0..1.8 V, where the A-pin current set by the 1 Gohm is reported)
#   clamp    lsupen, EN = 0: X <= 0.09 V in all of the above and while A toggles
#   VDDL min the lowest VDDL of the sweep down to which every point passes
#            the level test (reported; 0.5 V itself must pass)
# Exit 0 pass, 1 fail, 2 tool or input failure.  Prints one summary line.
set -u
[ $# -eq 4 ] || { echo "usage: $0 CELL CORNER NETLIST OUTDIR" >&2; exit 2; }
cell=$1 corner=$2 netlist=$3 out=$4
here=$(cd "$(dirname "$0")" && pwd)
[ -s "$netlist" ] || { echo "crossing_sim: $netlist missing" >&2; exit 2; }
mkdir -p "$out"
res=$out/results.txt
rm -f "$res"
python3 "$here/crossing_deck.py" "$netlist" "$cell" "$corner" "$out/deck.sp" "$res" || exit 2
ngspice -b "$out/deck.sp" >"$out/ngspice.log" 2>&1
if ! grep -q "^done 1" "$res" 2>/dev/null; then
    echo "crossing_sim: $cell $corner: ngspice did not finish (see $out/ngspice.log)" >&2
    grep -iE "fatal|could not|not found" "$out/ngspice.log" | head -5 >&2
    exit 2
fi
awk -v cell="$cell" -v corner="$corner" '
    function num(s) { return (s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) }
    function abs(x) { return x < 0 ? -x : x }
    function bad(msg) { print "  FAIL " msg; nbad++ }
    function need(k) { if (!(k in v) || !num(v[k])) { bad(k " missing (measurement failed)"); return 0 } return 1 }
    function lo(k)  { if (need(k) && v[k] + 0 > 0.09) bad(k " = " v[k] " V > 0.09 V") }
    function hi(k)  { if (need(k) && v[k] + 0 < 1.71) bad(k " = " v[k] " V < 1.71 V") }
    function stat(t,   s) {
        if (!need("op_" t "_ivpwr") || !need("op_" t "_ivddl") || !need("op_" t "_ia")) return
        s = abs(v["op_" t "_ivpwr"]) + abs(v["op_" t "_ivddl"]) + abs(v["op_" t "_ia"])
        istat[t] = s
        if (s >= 1e-9) bad("static current (" t ") = " s " A >= 1 nA")
    }
    $1 == "sweep" { n++; sv[n] = $2; ok[n] = num($3) && num($4) && num($5) \
                    && $3 + 0 <= 0.09 && $4 + 0 >= 1.71 && $5 + 0 <= 0.09; next }
    NF == 2 { v[$1] = $2 }
    END {
        lo("nom_xl0"); hi("nom_xh"); lo("nom_xl")
        lo("op_a0_x"); hi("op_a1_x")
        stat("a0"); stat("a1")
        need("nom_tr"); need("nom_tf")
        if (v["has_en"] == 1) {
            lo("op_en0_a0_x"); lo("op_en0_a1_x"); lo("op_en0_vl0_x")
            stat("en0_a0"); stat("en0_a1"); stat("en0_vl0")
            lo("en0_tran_xmax"); lo("float_vl05_xmax"); lo("float_vl0_xmax")
            if (need("float_vl05_imax") && v["float_vl05_imax"] >= 1e-9) bad("floating A, VDDL 0.5: supply current " v["float_vl05_imax"] " A >= 1 nA")
            if (need("float_vl0_imax") && v["float_vl0_imax"] >= 1e-9) bad("floating A, VDDL 0: supply current " v["float_vl0_imax"] " A >= 1 nA")
        }
        vmin = 0.5
        for (i = 1; i <= n; i++) { if (!ok[i]) break; vmin = sv[i] }
        printf "crossing: %s %s: X %s/%s V, tr %s s, tf %s s, E rise/fall %s/%s J, I(A=0) %s A, I(A=1) %s A, VDDL min %s V", \
            cell, corner, v["nom_xh"], v["nom_xl"], v["nom_tr"], v["nom_tf"], v["nom_erise"], v["nom_efall"], \
            istat["a0"], istat["a1"], vmin
        if (v["has_en"] == 1)
            printf ", EN=0: X max %s V, I max %s A, A(1 Gohm) max %s A", v["en0_tran_xmax"], \
                (istat["en0_a0"] > v["float_vl05_imax"] ? istat["en0_a0"] : v["float_vl05_imax"]), v["float_vl05_iamax"]
        printf "\n"
        exit nbad ? 1 : 0
    }' "$res"
