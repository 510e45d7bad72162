#!/bin/sh
# crossing_table.sh [CHKDIR] -- one markdown table of the shifter benches
# (checks/crossing_sim.sh results under CHKDIR, default build/chk): per cell
# and corner the output levels, delays, energies, static currents and the
# VDDL minimum.  Prints to stdout; exit 2 if no results are found.
set -u
chk=${1:-build/chk}
ls "$chk"/crossing_pex_*_yafl__*/results.txt >/dev/null 2>&1 || { echo "crossing_table: no results in $chk (run the crossing_pex checks)" >&2; exit 2; }
echo "| cell | corner | X high (V) | X low (V) | A->X rise (ns) | A->X fall (ns) | E rise / fall (fJ) | I static A=0 / A=VDDL (pA) | EN=0 I max (pA) | VDDL min (V) |"
echo "|---|---|---|---|---|---|---|---|---|---|"
for f in "$chk"/crossing_pex_*_yafl__*/results.txt; do
    d=$(basename "$(dirname "$f")"); corner=${d#crossing_pex_}; corner=${corner%%_*}; cell=${d#crossing_pex_*_}
    awk -v cell="$cell" -v corner="$corner" '
        function a(x) { return x < 0 ? -x : x }
        function st(t) { return (a(v["op_" t "_ivpwr"]) + a(v["op_" t "_ivddl"]) + a(v["op_" t "_ia"])) * 1e12 }
        $1 == "sweep" { n++; ok = ok && $3 + 0 <= 0.09 && $4 + 0 >= 1.71 && $5 + 0 <= 0.09; if (ok) vmin = $2; next }
        NF == 2 { v[$1] = $2 }
        BEGIN { ok = 1; vmin = 0.5 }
        END {
            en = "-"
            if (v["has_en"] == 1) { m = st("en0_a0"); if (st("en0_a1") > m) m = st("en0_a1"); if (st("en0_vl0") > m) m = st("en0_vl0")
                                    if (v["float_vl05_imax"] * 1e12 > m) m = v["float_vl05_imax"] * 1e12
                                    if (v["float_vl0_imax"] * 1e12 > m) m = v["float_vl0_imax"] * 1e12; en = sprintf("%.0f", m) }
            printf "| %s | %s | %.3f | %.4f | %.0f | %.0f | %.0f / %.0f | %.0f / %.0f | %s | %s |\n", cell, corner,
                v["nom_xh"], v["nom_xl"], v["nom_tr"] * 1e9, v["nom_tf"] * 1e9, v["nom_erise"] * 1e15, v["nom_efall"] * 1e15,
                st("a0"), st("a1"), en, vmin
        }' "$f"
done | sort -t'|' -k2,2 -k3,3r
