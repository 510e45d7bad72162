#!/bin/sh
# crossing_lef.sh LEF CELL
# The shifter's LEF must carry VDDL as a POWER pin on met2 at the family's
# fixed height, across the whole cell (side-by-side shifters share one strap
# by abutment), and no VDDL port shape may touch a rail band (met1 y -0.24..
# 0.24 / 2.48..2.96, li1 y -0.085..0.085 / 2.635..2.805; touching counts).
# Fixed height: gen/lsup.tcl vddl_y 0.51 +- vddl_h/2 0.17 -> y 0.34..0.68.
# Exit 0 pass, 1 fail, 2 input failure.
set -u
[ $# -eq 2 ] || { echo "usage: $0 LEF CELL" >&2; exit 2; }
lef=$1 cell=$2
[ -s "$lef" ] || { echo "crossing_lef: $lef missing" >&2; exit 2; }
grep -q "^MACRO $cell\$" "$lef" || { echo "crossing_lef: no MACRO $cell in $lef" >&2; exit 2; }
awk -v cell="$cell" -v Y0=0.34 -v Y1=0.68 '
    function bad(m) { print "crossing_lef: " cell ": FAIL " m; nbad++ }
    $1 == "SIZE" && !w { w = $2 + 0 }
    $1 == "PIN" && $2 == "VDDL" { inpin = 1; seen = 1; next }
    inpin && $1 == "END" && $2 == "VDDL" { inpin = 0; next }
    inpin && $1 == "DIRECTION" { dir = $2 }
    inpin && $1 == "USE" { use = $2 }
    inpin && $1 == "LAYER" { layer = $2 }
    inpin && $1 == "RECT" {
        x1 = $2 + 0; y1 = $3 + 0; x2 = $4 + 0; y2 = $5 + 0
        if (layer == "met2" && x1 <= 0 && x2 >= w && y1 == Y0 && y2 == Y1) full = 1
        if (layer == "met1" && ((y1 <= 0.24 && y2 >= -0.24) || (y1 <= 2.96 && y2 >= 2.48))) bad("VDDL met1 " $2 " " $3 " " $4 " " $5 " touches a rail band")
        if (layer == "li1" && ((y1 <= 0.085 && y2 >= -0.085) || (y1 <= 2.805 && y2 >= 2.635))) bad("VDDL li1 " $2 " " $3 " " $4 " " $5 " touches a rail band")
    }
    END {
        if (!seen) { bad("no PIN VDDL"); exit 1 }
        if (dir != "INOUT;" && dir != "INOUT") bad("VDDL DIRECTION " dir)
        if (use != "POWER;" && use != "POWER") bad("VDDL USE " use " (want POWER)")
        if (!full) bad("no met2 VDDL rect 0.." w " x " Y0 ".." Y1)
        if (!nbad) print "crossing_lef: " cell ": VDDL POWER pin on met2 at y " Y0 ".." Y1 ", full width, clear of the rails"
        exit nbad ? 1 : 0
    }' "$lef"
