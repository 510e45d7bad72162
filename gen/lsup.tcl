#---------------------------------------------------------------------------
# lsup.tcl -- 0.5 V -> 1.8 V up-shifters for a 1.8 V row: yafl__lsup_<d>
# (topology lsup) and yafl__lsupen_<d> (topology lsupen, EN active high).
#
# Circuit (diode-mirror shifter: no cross-coupled latch, no VDDL pfet):
#   MN1  D1 <- A       lvt, gate-driven by the 0.5 V input
#   MN2  D2 <- VDDL    lvt, source-driven: source on A, gate on VDDL.  On while
#                      A = 0, off while A = VDDL: the input inverter without a
#                      pfet, so the cell needs no VDDL nwell and no VDDL tap.
#   D1 pull-up  VPWR - G2 (gate D2) - N1 - G1 (gate D1, L 0.3) - D1
#   D2 pull-up  VPWR - G4 (gate D1) - N2 - G3 (gate D2, L 0.3) - D2
#   W = not D1 (small), Y = not W (small), X = not Y (drive 1/2/4 fingers)
# The input nfet that turns on only ever pulls against a diode-connected pfet
# (G1 or G3, the series pfet above it being on): the diode does not fight, it
# mirrors the input current into the other node (through G4 or G2, gain ~2
# from the longer diode).  That node rises, cuts the diode's path, and the
# pulled node falls to 0.  In each steady state every path from VPWR holds a
# pfet with Vsg near 0: leakage only.  The output is taken from D1, which
# swings first in both directions; W keeps the big output pfets off D1, whose
# high level is a diode level.  lsupen adds MF (EN footer under MN1) and PF
# (EN pull-up on D1): EN = 0 gives D1 = VPWR and X = 0 whatever A and VDDL do.
# Because MN2 is source-driven, A's driver sinks D2's charge on a falling
# edge: the benches drive A from an island drive-1 output stage.
#
# Floor plan (o = G1 gate; n row below, p row above; pads in rows L and U):
#   p: [PF|] D1 |G1 D1| N1 |G2 D2| VPWR  D2 |G3 D2| N2 |G4 D1| VPWR |P5 D1| W   P7 W   out fingers
#   n: [MF ] FS/VGND |MN1 A| D1     A |MN2 VDDL| D2          VGND |N5 D1| W   N7 W   out fingers
# D1: li strap + G1 pad, met1 row RU to the G4-P5 poly bar.  D2: li strap +
# G2-G3 poly bar.  A: met1 row RN.  VDDL: li strip over MN2's gate -> mcon ->
# via1 -> a full-width met2 bar at a fixed height (vddl_y), so shifters side
# by side join by abutment and share one strap.  No VDDL shape is on or next
# to a rail.  lvtn covers only MN1/MN2 (edges on site boundaries); hvtp is the
# kit's full-width strip (every pfet is hvt).
#---------------------------------------------------------------------------

namespace eval yafl {
    # ---- shifter floor-plan numbers (all relative to the G1 gate, o)
    dict set lsup_rules l_in      0.5    ;# lvt input nfets: strongest L at 0.5 V (README)
    dict set lsup_rules w_in      0.42   ;# lvt minimum W (diff/tap.2)
    dict set lsup_rules w_pc      0.42   ;# diode-mirror pfets (hvt)
    dict set lsup_rules l_self    0.3    ;# diode pfets G1/G3: weaker diode = mirror gain ~2
                                         ;# into G2/G4 (L 0.15); 0.4 leaks > 1 nA at tt
    dict set lsup_rules w_y       0.42   ;# W and Y inverters (small: light load on D1)
    dict set lsup_rules w_on      0.55   ;# output nfet per finger (ndiff_max)
    dict set lsup_rules w_op      0.84   ;# output pfet per finger (nwell enclosure)
    dict set lsup_rules w_en      0.42   ;# EN footer nfet and EN pull-up pfet
    dict set lsup_rules vddl_y    0.51   ;# VDDL met2 bar centre (via1 met1 0.14 above VGND rail)
    dict set lsup_rules vddl_h    0.34   ;# VDDL met2 bar height (lands via1 and via2)
    dict set lsup_rules via1      0.26   ;# Magic via1 square (cut 0.15 + 2 x 0.055)
    dict set lsup_rules via1_ext  0.03   ;# met1/met2 past via1 in one direction (via.5a, met2.5)
    dict set lsup_rules edge      0.135  ;# diffusion to cell edge (half of difftap.3)
    dict set lsup_rules lvtn_gate 0.18   ;# lvtn edge to a gate (half of lvtn.3a 0.36)
    variable lsup_rules
}
proc yafl::lsup_r {key} { variable lsup_rules; return [dict get $lsup_rules $key] }

proc yafl::lsup_defaults {} {
    return [dict create drive 1]
}
proc yafl::lsup_check {p} {
    if {[dict get $p drive] ni {1 2 4}} {
        error "lsup: drive [dict get $p drive] not available (1, 2 or 4)"
    }
    return $p
}
proc yafl::lsup_draw {name p} { lsup_core $name [dict get $p drive] 0 }

proc yafl::lsupen_defaults {} {
    return [dict create drive 1]
}
proc yafl::lsupen_check {p} { return [lsup_check $p] }
proc yafl::lsupen_draw {name p} { lsup_core $name [dict get $p drive] 1 }

# nearest li routing track x to x (pins must cover one)
proc yafl::lsup_track {x} {
    set x0 [r li_track_x0] ; set px [r li_pitch_x]
    return [g5 [expr {$x0 + round(($x - $x0) / $px) * $px}]]
}
# smallest x >= xmin whose [x+lo, x+hi] window covers a track
proc yafl::lsup_align {xmin lo hi} {
    set x $xmin
    for {set i 0} {$i < 100} {incr i} {
        set t [lsup_track [expr {$x + ($lo + $hi) / 2.0}]]
        if {$t >= $x + $lo - 1e-9 && $t <= $x + $hi + 1e-9} { return [g5 $x] }
        set x [expr {$x + 0.005}]
    }
    error "lsup_align: no track for window $lo..$hi"
}
# next site boundary at or above / below x
proc yafl::lsup_site_up {x} { return [g5 [expr {ceil($x / [r site] - 1e-9) * [r site]}]] }
proc yafl::lsup_site_dn {x} { return [g5 [expr {floor($x / [r site] + 1e-9) * [r site]}]] }

# via1 (met1-met2) at (x, y) with its met1 landing; Magic's via1 square
# already holds the 0.055 enclosure, the extra 0.03 goes along x.
proc yafl::lsup_via1 {x y} {
    set h [expr {[lsup_r via1] / 2.0}] ; set e [lsup_r via1_ext]
    paint_rect via1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    paint_rect metal1 [expr {$x-$h-$e}] [expr {$y-$h}] [expr {$x+$h+$e}] [expr {$y+$h}]
}

#---------------------------------------------------------------------------
# The drawing, shared by both topologies (en = 1 adds the EN footer and pull-up).
#---------------------------------------------------------------------------
proc yafl::lsup_core {name drive en} {
    set n nfet_01v8_lvt ; set nh nfet_01v8 ; set ph pfet_01v8_hvt
    set L [lsup_r l_in] ; set ls [lsup_r l_self] ; set sd [r sd_ext] ; set ds [r diff_space]
    set c 0.145 ; set hg 0.075                                 ;# contact offset, half gate (L 0.15)
    # ---- x plan: offsets from o = the G1 gate (devices are placed after template_begin)
    set g1cl [expr {-$ls/2.0 - $c}]                            ;# D1 contact
    set g2x  [expr {$ls/2.0 + $sd + $hg}]
    set g3x  [expr {$g2x + $hg + $sd + $ds + $sd + $ls/2.0}]   ;# right chain, one diff space on
    set g3cl [expr {$g3x - $ls/2.0 - $c}]                      ;# D2 contact
    set g4x  [expr {$g3x + $ls/2.0 + $sd + $hg}]
    set p5x  [expr {$g4x + 2*$hg + $sd}]                       ;# W inverter shares G4's VPWR contact
    set mn1x [expr {$g1cl - $c - $L/2.0}]                      ;# MN1 drain under the D1 contact
    set mn2x [expr {$g3cl - $c - $L/2.0}]                      ;# MN2 drain under the D2 contact
    if {$mn2x - $L/2.0 - $sd < $mn1x + $L/2.0 + $sd + $ds - 1e-9} { error "lsup: MN1/MN2 overlap" }
    set pfx  [expr {-$ls/2.0 - $sd - $hg}]
    set mfx  [expr {$mn1x - $L/2.0 - $sd - $ds - $sd - $hg}]
    set left [expr {$en ? -($mfx - $hg - $sd) : -($mn1x - $L/2.0 - $sd)}]
    # the A pin is the li strip over MN1's gate: choose o so that it covers a track
    set o [lsup_align [expr {[lsup_r edge] + $left}] [expr {$mn1x - 0.085}] [expr {$mn1x + 0.085}]]
    # Y inverter one diffusion space right of the W inverter, output fingers one
    # more on, shifted so that the first X strap covers a track
    set x7 [g5 [expr {$o + $p5x + $hg + $sd + $ds + $sd + $hg}]]
    set x6min [g5 [expr {$x7 + $hg + $sd + $ds + $sd + $hg}]]
    set x6 [lsup_align $x6min [expr {0.22 - 0.085}] [expr {0.22 + 0.085}]]
    set nf $drive
    set xlast [expr {$x6 + 0.44 * ($nf - 1) + 0.22 + $c}]      ;# right diffusion edge
    set nsites [expr {int(ceil(($xlast + [lsup_r edge]) / [r site] - 1e-9))}]
    set W [template_begin $name $nsites]

    # ---- devices ------------------------------------------------------------
    set xmn1 [g5 [expr {$o + $mn1x}]]
    fet MN1 $n [lsup_r w_in] $L $xmn1
    fet MN2 $n [lsup_r w_in] $L [g5 [expr {$o + $mn2x}]]
    set pc [list G1 $ph [lsup_r w_pc] $ls  G2 $ph [lsup_r w_pc] 0.15]
    if {$en} {
        chain [g5 [expr {$o + $pfx}]] [concat [list PF $ph [lsup_r w_en] 0.15] $pc]
        # footer: its own diffusion (lvt/non-lvt gates 0.36 apart), FS joined by li
        fet MF $nh [lsup_r w_en] 0.15 [g5 [expr {$o + $mfx}]]
    } else {
        chain $o $pc
    }
    chain [g5 [expr {$o + $g3x}]] [list G3 $ph [lsup_r w_pc] $ls  G4 $ph [lsup_r w_pc] 0.15 \
                                         P5 $ph [lsup_r w_y] 0.15]
    fet N5 $nh [lsup_r w_y] 0.15 [dev P5 x]
    link N5 P5
    if {abs([dev G1 x] - $o) > 1e-6 || abs([dev G3 cl] - [dev MN2 cr]) > 1e-6 \
        || abs([dev G1 cl] - [dev MN1 cr]) > 1e-6 || abs([dev P5 x] - $o - $p5x) > 1e-6} {
        error "lsup: x plan and placement disagree"
    }
    fet N7 $nh [lsup_r w_y] 0.15 $x7
    fet P7 $ph [lsup_r w_y] 0.15 $x7
    link N7 P7
    set spec {}
    for {set k 1} {$k <= $nf} {incr k} { lappend spec N$k $nh [lsup_r w_on] 0.15 }
    chain $x6 $spec
    set spec {}
    for {set k 1} {$k <= $nf} {incr k} { lappend spec P$k $ph [lsup_r w_op] 0.15 }
    chain $x6 $spec
    for {set k 1} {$k <= $nf} {incr k} { link N$k P$k }

    # ---- poly: gate pads ----------------------------------------------------
    set yl [r pad_lo] ; set yu [r pad_hi]
    set ytop_n [lindex [poly_y MN1] 1]          ;# nfet gate end caps
    set ybot_p [lindex [poly_y G1] 0]           ;# pchain gate end caps
    # G1 (D1): pad in the U row, li merged with the D1 strap
    set xg1 [g5 [expr {[dev G1 cl] + 0.22}]]
    pad $xg1 pad_hi 1 v h
    gate_stripe G1 $yu $ybot_p
    # G2-G3 (D2): poly bar in the U row, pad on the D2 strap (li merged)
    set xd2 [dev MN2 cr]
    poly_bar [dev G2 gx0] [dev G3 gx1] pad_hi
    gate_stripe G2 $yu $ybot_p ; gate_stripe G3 $yu $ybot_p
    pad $xd2 pad_hi 0 h v
    # G4-P5 (D1): poly bar in the U row, pad over their shared VPWR contact;
    # N5 hangs from P5 (link)
    set xg4 [dev G4 cr]
    poly_bar [dev G4 gx0] [dev P5 gx1] pad_hi
    gate_stripe G4 $yu $ybot_p
    pad $xg4 pad_hi 1 h h
    # MN1 (A): pad in the L row on the gate; li strip down the gate to RN
    pad $xmn1 pad_lo 0 h v
    gate_stripe MN1 $ytop_n $yl
    # MN2 (VDDL): pad in the L row, right part of the gate; li strip to the via
    set xv [g5 [expr {[dev MN2 cl] + $c + [r m1_w] + [lsup_r via1]/2.0 + [lsup_r via1_ext]}]]
    pad $xv pad_lo 0 h v
    gate_stripe MN2 $ytop_n $yl
    # Y inverter (W) and output fingers (Y): pads in the L row left of the first
    # gate (li h: clears the stub below by 0.195 and the strap right by 0.17)
    set x7p [g5 [expr {$x7 - 0.2}]]
    pad $x7p pad_lo 0 h h
    poly_bar [expr {$x7p - 0.165}] [dev N7 gx1] pad_lo
    set xo [g5 [expr {$x6 - 0.2}]]
    pad $xo pad_lo 0 h h
    poly_bar [expr {$xo - 0.165}] [dev N$nf gx1] pad_lo
    if {$en} {
        # PF (EN): pad in the U row left of its gate (li 0.17 from the D1 strap);
        # MF (EN): pad in the L row, shifted so that the EN pin covers a track
        set xpf [g5 [expr {[dev PF x] - 0.2}]]
        pad $xpf pad_hi 1 h h
        gate_stripe PF $yu $ybot_p
        paint_rect poly [expr {$xpf - 0.165}] $yu [dev PF gx1] $ybot_p   ;# no notch pad/end cap
        set xmf [lsup_align [expr {[dev MF x] - 0.06}] -0.165 0.165]
        if {$xmf > [dev MF x] + 0.09} { error "lsupen: EN pad too far from MF" }
        pad $xmf pad_lo 1 h h
        gate_stripe MF $ytop_n $yl
    }

    # ---- li: straps, strips, rails -----------------------------------------
    set ys0 [expr {[r ndiff_y0] + 0.1}] ; set ys1 [expr {[r pdiff_y1] - 0.1}]
    li_v [dev MN1 cr] $ys0 $ys1                  ;# D1 strap
    li_v $xd2 $ys0 $ys1                          ;# D2 strap
    li_v [dev N5 cr] $ys0 $ys1                   ;# W strap
    li_v [dev N7 cr] $ys0 $ys1                   ;# Y strap
    set yv [lsup_r vddl_y]
    li_v $xmn1 [expr {[r m1_rn] - 0.085}] $yl    ;# A strip over MN1's gate
    li_v $xv [expr {$yv - 0.085}] $yl            ;# VDDL strip over MN2's gate
    li_h $yl [dev N5 cr] $x7p                    ;# W to the Y inverter pad
    li_h $yl [dev N7 cr] $xo                     ;# Y to the output pad
    to_rail G2 [dev G2 cr] ; to_rail G4 [dev G4 cr] ; to_rail N5 [dev N5 cl]
    to_rail N7 [dev N7 cl] ; to_rail P7 [dev P7 cl]
    if {$en} {
        to_rail PF [dev PF cl]
        to_rail MF [dev MF cl]
        li_h [r m1_rn] [expr {[dev MF cr] - 0.085}] [expr {[dev MN1 cl] + 0.085}]   ;# FS
    } else {
        to_rail MN1 [dev MN1 cl]
    }
    # output: S contacts to the rails, X straps joined in the L row
    set xs {}
    for {set k 1} {$k <= $nf} {incr k} {
        if {$k % 2} {
            to_rail N$k [dev N$k cl] ; to_rail P$k [dev P$k cl]
            lappend xs [dev N$k cr]
        } else {
            to_rail N$k [dev N$k cr] ; to_rail P$k [dev P$k cr]
        }
    }
    foreach x $xs { li_v $x $ys0 $ys1 }
    if {[llength $xs] > 1} { li_h $yl [expr {[lindex $xs 0] - 0.085}] [expr {[lindex $xs end] + 0.085}] }

    # ---- met1 / met2 ------------------------------------------------------------
    # D1: G1 pad - G4/P5 pad (RU)
    m1h m1_ru $xg1 $xg4
    # A: MN1 gate strip - MN2 source (RN)
    via $xmn1 [r m1_rn] ; via [dev MN2 cl] [r m1_rn]
    m1h m1_rn $xmn1 [dev MN2 cl]
    # VDDL: mcon + via1 on the strip, met2 bar across the cell
    via $xv $yv
    lsup_via1 $xv $yv
    set hv [expr {[lsup_r vddl_h] / 2.0}]
    paint_rect metal2 0 [expr {$yv - $hv}] $W [expr {$yv + $hv}]
    if {$en} {
        # EN: MF pad (L row) up to RU, to the PF pad
        m1v $xmf m1_rl m1_ru
        m1h m1_ru $xmf $xpf
    }

    # ---- flatten, template (implant strips), labels -------------------------
    flatten_as ${name}__draw $name
    # lvtn only over the two input nfets; edges on site boundaries (strips of
    # cells in neighbouring rows then meet aligned or >= one site apart)
    set g [lsup_r lvtn_gate]
    set lx1 [lsup_site_up [expr {[dev MN2 gx1] + $g}]]
    if {$lx1 > [dev N5 gx0] - $g + 1e-9} { error "lsup: lvtn edge too close to the W inverter" }
    if {$en} {
        set lx0 [lsup_site_dn [expr {[dev MN1 gx0] - $g}]]
        if {$lx0 < [dev MF gx1] + $g - 1e-9} { error "lsupen: lvtn edge too close to the footer" }
    } else {
        set lx0 0
        if {[dev MN1 gx0] < $g} { error "lsup: MN1 too close to the cell edge for lvtn" }
    }
    lassign [r nsdm_y] n0 n1 ; lassign [r psdm_y] p0 p1 ; lassign [r lvtn_y] v0 v1
    template_finish $name [dict create \
        NSDM [list [list 0 $n0 $W $n1]] PSDM [list [list 0 $p0 $W $p1]] \
        HVTP [list [list 0 [r hvtp_hd_y0] $W [r height]]] \
        LVTN [list [list $lx0 $v0 $lx1 $v1]]]
    power_ports
    port_label VDDL metal2 0 [expr {$yv - $hv}] $W [expr {$yv + $hv}] 6 inout power
    port VDDL shape abutment
    set h [expr {[r li_w] / 2.0}]
    pin A [expr {$xmn1-$h}] [expr {[r m1_rn]-$h}] [expr {$xmn1+$h}] [expr {$yl+$h}] 1 input
    set x1 [lindex $xs 0]
    pin X [expr {$x1-$h}] $ys0 [expr {$x1+$h}] $ys1 7 output
    if {$en} {
        pin EN [expr {$xmf-0.165}] [expr {$yl-$h}] [expr {$xmf+0.165}] [expr {$yl+$h}] 8 input
    }
    node_label D1 [dev MN1 cr] 1.0
    node_label D2 $xd2 1.0
    node_label W [dev N5 cr] 1.0
    node_label Y [dev N7 cr] 1.0
}

#---------------------------------------------------------------------------
# LEF: VDDL is a POWER pin on met2 only.  Magic's `lef write` puts every
# shape connected to a port label into the PIN (here the li strip and met1
# landing under the via), which would let a router land VDDL inside the cell
# on li1/met1.  The generator call runs this after yafl::build: the VDDL
# PORT keeps its met2 rectangles, the rest of the net moves to OBS.
#---------------------------------------------------------------------------
proc yafl::lsup_lef_vddl {outdir name} {
    set path [file join $outdir $name.lef]
    set f [open $path] ; set lines [split [read $f] \n] ; close $f
    set out {} ; set moved {} ; set inpin 0 ; set layer "" ; set kept 0 ; set seen 0
    foreach line $lines {
        set t [string trim $line]
        if {$t eq "PIN VDDL"} { set inpin 1 ; set seen 1 ; lappend out $line ; continue }
        if {$inpin && $t eq "END VDDL"} { set inpin 0 ; lappend out $line ; continue }
        if {$inpin && [regexp {^LAYER (\S+) ;$} $t -> layer]} {
            if {$layer eq "met2"} { lappend out $line }
            continue
        }
        if {$inpin && [string match "RECT *" $t]} {
            if {$layer eq "met2"} { lappend out $line ; incr kept } else { lappend moved $layer $line }
            continue
        }
        lappend out $line
    }
    if {!$seen || !$kept} { error "lsup_lef_vddl: $path has no VDDL met2 port" }
    # append the moved shapes to OBS (open one before END <macro> if there is none)
    set obs {}
    foreach {l r} $moved { lappend obs "      LAYER $l ;" $r }
    set i [lsearch -exact $out "  OBS"]
    if {$i < 0} {
        set j [lsearch -exact $out "END $name"]
        if {$j < 0} { error "lsup_lef_vddl: no END $name in $path" }
        set out [linsert $out $j "  OBS" {*}$obs "  END"]
    } else {
        set out [linsert $out [expr {$i + 1}] {*}$obs]
    }
    set f [open $path.tmp w] ; puts -nonewline $f [join $out \n] ; close $f
    file rename -force $path.tmp $path
}
