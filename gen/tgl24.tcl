#---------------------------------------------------------------------------
# tgl24.tcl -- TGL24 positive-edge D flip-flop: the conventional
# transmission-gate master-slave flop with local clock buffers and
# input/output buffering (Ranasinghe & Gerez, TSPC17 paper, Fig. 1(b)),
# for the 0.5 V island: nfet_01v8_lvt + pfet_01v8 only.  Drive scales the
# output buffer (MO1/MO2: 1 or 2 fingers of 0.42).
#
# Circuit (rebuilt from the text of Section II, the figure is missing):
#   CKB = not CLK, CKI = not CKB (MC1-MC4); DN = not D (MI1/MI2);
#   master: TG MM1 (n, CKB) / MM2 (p, CKI) from DN to LKP, on while CLK=0;
#     inverter MM3/MM4 LKP -> LKB; clocked feedback LKB -> LKP, on while
#     CLK=1: MM5 (p, LKB) + MM6 (p, CKB) to VPWR, MM8 (n, LKB) + MM7 (n, CKI)
#     to VGND (clocked devices at the rails);
#   slave: TG MS1 (n, CKI) / MS2 (p, CKB) from LKB to SL, on while CLK=1;
#     inverter MS3/MS4 SL -> SB; clocked feedback MS5/MS6 (SB, CKI) and
#     MS8/MS7 (SB, CKB), on while CLK=0;  output Q = not SB (MO1/MO2).
#
# Every clock gate sits in a linked column (one clock on the nfet and the
# pfet of the column): the TG nfet shares its column with the clocked
# feedback pfet of the same latch, and vice versa.  A TG drawn as one
# column (CKB on the n gate, CKI on the p gate) needs both clocks from the
# two met1 rows in opposite order in one of the latches: poly would cross.
# Columns, left to right (n row / p row; * = contact erased, internal stack
# node; || = diffusion break):
#   c0 D   : n GND|MI2 D|DN       p VPWR|MI1 D|DN ||   (MI1 0.84, D pad low)
#   c1 CKB : n DN|MM1|LKP         p VPWR|MM6|MFP
#   c2 LKB : n LKP|MM8|MFN*       p MFP|MM5|LKP
#   c3 CKI : n MFN*|MM7|GND       p LKP|MM2|DN ||
#   c4 LKP : n GND|MM4|LKB        p VPWR|MM3|LKB ||
#   c5 CKI : n LKB|MS1|SL         p VPWR|MS6|SFP
#   c6 SB  : n SL|MS8|SFN*        p SFP|MS5|SL
#   c7 CKB : n SFN*|MS7|GND       p SL|MS2|LKB ||
#   c8 SL  : n GND|MS4|SB ||      p VPWR|MS3|SB ||
#   c9 SB  : n GND|MO2|Q ||       p VPWR|MO1|Q ||    (drive 2: rail|SB|Q|SB|rail)
#   k2 CKB : n CKI|MC4|GND        p CKI|MC3|VPWR
#   k1 CLK : n GND|MC2|CKB        p VPWR|MC1|CKB
# The clock buffers sit at the right end, CKI strap first: RL (CKI) ends
# before the CLK pad, so the router can drop a via on the CLK pin (only RU
# passes, 0.25 above its landing).
# Rows: CKB on RU (its pads in the upper row), CKI on RL (lower row).  RP
# carries DN (c0 -> MM2 at c3) and LKB (MM3 at c4 -> MS2 at c7); RN carries
# LKB back to the c2 pad and SB back to the c6 pad, each dropping to li over
# an erased stack-node contact.  LKP and SL cross their latch's middle column
# as a li Z through the upper pad row and go on in li to the next inverter.
#---------------------------------------------------------------------------

namespace eval yafl {
    # numbers this topology adds to the template (read from gencell FETs)
    variable tgl24_rules [dict create \
        stub_ext 0.02 \
        licon_in 0.06 \
        pad_hi   1.56 ]
    # stub_ext : gencell S/D li stubs reach this far past the diffusion
    # licon_in : gencell diffusion contacts start this far inside it
    # pad_hi   : upper pad row of this cell.  Its pads are narrow (li 0.17
    #            wide, 0.08 over and under the licon, li.5) so that straps
    #            0.35 beside them clear them; at the template's 1.61 that li
    #            comes 0.135 under the pfet stubs next to the gate (li.3).
}
proc yafl::tgl24_r {key} { variable tgl24_rules; return [dict get $tgl24_rules $key] }

proc yafl::tgl24_defaults {} {
    return [dict create drive 1 \
        wn 0.42 wp 0.42 l 0.15 \
        wp_in 0.84 l_path 0.35 \
        l_clk 0.5]
}

proc yafl::tgl24_check {p} {
    if {[dict get $p drive] ni {1 2}} {
        error "tgl24: drive [dict get $p drive] not drawn (1 or 2)"
    }
    if {[dict get $p wp] != 0.42} {
        error "tgl24: wp must be 0.42 (the upper pad row needs pdiff bottom >= [r pdiff_min])"
    }
    return $p
}

# Erase the diffusion contacts (and their li stubs) of an internal stack node
# between the gates of n devices d1 and d2: the node needs no contact, and
# the li above it is free for a strap of another net.
proc yafl::tgl24_uncontact {d1 d2} {
    set x1 [dev $d1 gx1] ; set x2 [dev $d2 gx0]
    set y0 [dev $d1 dy0] ; set y1 [dev $d1 dy1]
    box [expr {$x1 + 0.005}] [expr {$y0 - 0.1}] [expr {$x2 - 0.005}] [expr {$y1 + 0.1}]
    magic::erase ndiffc
    magic::erase locali
    paint_rect ndiff $x1 $y0 $x2 $y1
}

# One contact for a shared node between the gates of devices d1 (left) and
# d2 (right) where the pitch is not 0.44: the two gencell contacts would
# overlap or stand closer than licon spacing.  Keep d1's right contact, and
# one li stub over both positions.
proc yafl::tgl24_onecontact {d1 d2} {
    set layer [expr {[dev $d1 p] ? "pdiff" : "ndiff"}]
    set x1 [dev $d1 gx1] ; set x2 [dev $d2 gx0]
    set y0 [dev $d1 dy0] ; set y1 [dev $d1 dy1]
    set h [expr {[r licon] / 2.0}] ; set hl [expr {[r li_w] / 2.0}]
    set c [tgl24_r licon_in] ; set s [tgl24_r stub_ext]
    box [expr {$x1 + 0.005}] $y0 [expr {$x2 - 0.005}] $y1
    magic::erase ${layer}c
    paint_rect $layer $x1 $y0 $x2 $y1
    li_rect [expr {[dev $d1 cr] - $hl}] [expr {$y0 - $s}] [expr {[dev $d2 cl] + $hl}] [expr {$y1 + $s}]
    set xc [dev $d1 cr]
    paint_rect ${layer}c [expr {$xc - $h}] [expr {$y0 + $c}] [expr {$xc + $h}] [expr {$y1 - $c}]
}

# Gate pad, poly and li narrow and tall ('v' of yafl::pad), in the lower
# row or this cell's upper row (tgl24_r pad_hi).  Optional mcon: met1 rows
# RL/RU pass over it.
proc yafl::tgl24_pad {x row {mcon 0}} {
    set y [expr {$row eq "pad_hi" ? [tgl24_r pad_hi] : [r $row]}]
    set h [expr {[r licon] / 2.0}]
    set e1 [r poly_enc] ; set e2 [r poly_enc2] ; set le [r li_enc2]
    paint_rect poly [expr {$x-$h-$e1}] [expr {$y-$h-$e2}] [expr {$x+$h+$e1}] [expr {$y+$h+$e2}]
    set y0 [expr {$y-$h-$le}] ; set y1 [expr {$y+$h+$le}]
    paint_rect locali [expr {$x-$h}] $y0 [expr {$x+$h}] $y1
    paint_rect polycont [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    if {$mcon} { via $x $y }
}

# Lower-row pad on a long nfet gate: fill the notch between the wide gate
# end and the pad (poly.2) with poly as wide as the pad.
proc yafl::tgl24_fill {d} {
    set h [expr {[r licon] / 2.0 + [r poly_enc]}]
    set x [dev $d x]
    paint_rect poly [expr {$x-$h}] [lindex [poly_y $d] 1] [expr {$x+$h}] [r pad_lo]
}

# li routing track (x = li_track_x0 + k * li_pitch_x) at or after x (dir 1)
# or at or before x (dir -1): signal pins must cover a track point
proc yafl::tgl24_track {x dir} {
    set k [expr {($x - [r li_track_x0]) / [r li_pitch_x]}]
    set k [expr {$dir > 0 ? ceil($k - 1e-6) : floor($k + 1e-6)}]
    return [g5 [expr {[r li_track_x0] + $k * [r li_pitch_x]}]]
}

# li strap from an S/D contact of device d at contact x to a vertical at xs
# (same net), in d's diffusion band
proc yafl::tgl24_jog {d xc xs} {
    set h [expr {[r li_w] / 2.0}] ; set s [tgl24_r stub_ext]
    li_rect [expr {min($xc,$xs) - $h}] [expr {[dev $d dy0] - $s}] \
            [expr {max($xc,$xs) + $h}] [expr {[dev $d dy1] + $s}]
}

proc yafl::tgl24_draw {name p} {
    foreach k [dict keys $p] { set $k [dict get $p $k] }
    set n nfet_01v8_lvt ; set pf pfet_01v8
    set lc $l_clk
    # ---- column pitches (gate to gate).  0.44 = shared contact; wider where
    # a vertical li strap must clear the pads beside it by li spacing
    # (pad li 0.17 wide at the gate, strap 0.17: centres >= 0.34 apart).
    set x0 0.69                               ;# D (a li track: the D pin)
    set x1 [g5 [expr {$x0 + 1.00}]]           ;# p break DN | VPWR, DN strap between
    set x2 [g5 [expr {$x1 + 0.70}]]           ;# LKP strap in the middle, pads both sides
    set x3 [g5 [expr {$x2 + 0.48}]]           ;# LKB strap at x2+0.13, CKI pad 0.35 right
    set x4 [g5 [expr {$x3 + 1.00}]]           ;# p break DN | VPWR
    set x5 [g5 [expr {$x4 + 1.00}]]           ;# p break LKB | VPWR
    set x6 [g5 [expr {$x5 + 0.70}]]           ;# SL strap in the middle
    set x7 [g5 [expr {$x6 + 0.82}]]           ;# SB strap, SL jog, CKB pad
    set x8 [g5 [expr {$x7 + 1.00}]]           ;# p break LKB | VPWR
    set x9 [g5 [expr {$x8 + 1.00}]]           ;# n/p break SB | GND, VPWR
    set nf $drive                             ;# output fingers
    set x9e [g5 [expr {$x9 + 0.44 * ($nf - 1)}]]
    set k2 [g5 [expr {$x9e + 1.18}]]          ;# n break to the L=0.5 clock nfet
    set k1 [g5 [expr {$k2 + $lc + 0.29}]]
    set nsites [expr {int(ceil(($k1 + $lc/2.0 + 0.29 + 0.135) / [r site] - 1e-6))}]
    template_begin $name $nsites

    # ---- devices ------------------------------------------------------------
    foreach {dn dp x} [list MI2 MI1 $x0 MM1 MM6 $x1 MM8 MM5 $x2 MM7 MM2 $x3 \
                            MM4 MM3 $x4 MS1 MS6 $x5 MS8 MS5 $x6 MS7 MS2 $x7 MS4 MS3 $x8] {
        # the data path into the master (DN fall, LKP fall, LKB fall) is set
        # by lvt nfets: long L (stronger, less corner spread than 0.15)
        fet $dn $n $wn [expr {$dn in {MI2 MM1 MM4} ? $l_path : $l}] $x
        fet $dp $pf [expr {$dp eq "MI1" ? $wp_in : $wp}] $l $x
        link $dn $dp
    }
    set outn {} ; set outp {}
    for {set i 0} {$i < $nf} {incr i} {
        set x [g5 [expr {$x9 + 0.44 * $i}]]
        fet MO2_$i $n $wn $l $x ; fet MO1_$i $pf $wp $l $x
        link MO2_$i MO1_$i
        lappend outn MO2_$i ; lappend outp MO1_$i
    }
    fet MC2 $n $wn $lc $k1 ; fet MC1 $pf $wp $l $k1 ; link MC2 MC1
    fet MC4 $n $wn $lc $k2 ; fet MC3 $pf $wp $l $k2 ; link MC4 MC3
    # shared diffusion (same net on both sides)
    foreach {a b} {MI2 MM1  MM1 MM8  MM8 MM7  MM7 MM4  MM4 MS1  MS1 MS8  MS8 MS7  MS7 MS4
                   MM6 MM5  MM5 MM2  MS6 MS5  MS5 MS2  MC4 MC2  MC3 MC1} {
        diff_bridge $a $b
    }
    for {set i 1} {$i < $nf} {incr i} {
        diff_bridge MO2_[expr {$i-1}] MO2_$i ; diff_bridge MO1_[expr {$i-1}] MO1_$i
    }

    # ---- flatten, then erase the contacts of the internal n stack nodes ---
    flatten_as ${name}__draw $name
    tgl24_uncontact MM8 MM7      ;# MFN: LKB strap passes over it
    tgl24_uncontact MS8 MS7      ;# SFN: SB strap passes over it
    # one contact per shared node where the pitch is not 0.44
    foreach {a b} {MM1 MM8  MM6 MM5  MM5 MM2  MS1 MS8  MS6 MS5} {
        tgl24_onecontact $a $b
    }

    set yl [r pad_lo] ; set yu [tgl24_r pad_hi] ; set hl [expr {[r li_w] / 2.0}]
    set se [tgl24_r stub_ext]
    set yn0 [expr {[r ndiff_y0] - $se}] ; set yn1 [expr {[r ndiff_y0] + $wn}]
    set yp1 [expr {[r pdiff_y1] + $se}] ; set yp0 [expr {[r pdiff_y1] - $wp}]

    # ---- rails --------------------------------------------------------------
    foreach {d side} {MI2 l MM7 r MM4 l MS7 r MS4 l MC4 r} { to_rail $d [dev $d c$side] }
    foreach {d side} {MI1 l MM6 l MM3 l MS6 l MS3 l MC3 r} { to_rail $d [dev $d c$side] }
    # output fingers: rail | SB | Q | SB | rail
    to_rail MO2_0 [dev MO2_0 cl] ; to_rail MO1_0 [dev MO1_0 cl]
    if {$nf == 2} { to_rail MO2_1 [dev MO2_1 cr] ; to_rail MO1_1 [dev MO1_1 cr] }

    # ---- gate pads (L = lower row, H = upper row; clocks get an mcon) -------
    tgl24_pad $x0 pad_lo 0          ;# D (pin; the wide MI1 blocks the upper row)
    tgl24_fill MI2
    tgl24_pad $x1 pad_hi 1          ;# CKB
    tgl24_pad $x2 pad_lo 0          ;# LKB
    tgl24_pad $x3 pad_lo 1          ;# CKI
    tgl24_pad $x4 pad_hi 0          ;# LKP
    tgl24_pad $x5 pad_lo 1          ;# CKI
    tgl24_pad $x6 pad_lo 0          ;# SB
    tgl24_pad $x7 pad_hi 1          ;# CKB
    tgl24_pad $x8 pad_lo 0          ;# SL
    # drive 2: the Q strap lies between the fingers; the pad leans left of it
    set xp9 [expr {$nf == 1 ? $x9 : [g5 [expr {$x9 - 0.15}]]}]
    tgl24_pad $xp9 pad_lo 0         ;# SB (output)
    if {$nf == 2} { poly_bar [dev MO2_0 gx0] [dev MO2_1 gx1] pad_lo }
    tgl24_pad $k1 pad_lo 0          ;# CLK (pin)
    # CLK pin on a track: li bar left from the pad to the track before it
    set xct [tgl24_track $k1 -1]
    li_h $yl [expr {$xct - $hl}] $k1
    tgl24_fill MC2
    tgl24_pad $k2 pad_hi 1          ;# CKB

    # ---- DN: strap right of c0 (n and p outputs of the input buffer); RP on
    # to MM2 (TG p side) at c3 right
    set xdn [g5 [expr {$x0 + 0.36}]]
    tgl24_jog MI2 [dev MI2 cr] [dev MM1 cl]
    tgl24_jog MI1 [dev MI1 cr] $xdn
    li_v $xdn $yn0 $yp1
    via [dev MI1 cr] [r m1_rp] ; via [dev MM2 cr] [r m1_rp]
    m1h m1_rp [dev MI1 cr] [dev MM2 cr]

    # ---- LKP: n c1|c2 strap up to H, H bar to c2|c3 (up to p) and to c4 ---
    set xlk [g5 [expr {($x1 + $x2) / 2.0}]]
    tgl24_jog MM1 [dev MM1 cr] [dev MM8 cl]
    li_v $xlk $yn0 [expr {$yu + $hl}]
    li_h $yu $xlk $x4
    li_v [dev MM5 cr] $yu $yp1
    tgl24_jog MM5 [dev MM5 cr] [dev MM2 cl]

    # ---- LKB: MM3/MM4 outputs strapped at c4 right; RN back to the c2 pad;
    # RP on to MS2 (slave TG p side)
    set xlb [g5 [expr {$x4 + 0.40}]]
    tgl24_jog MM4 [dev MM4 cr] [dev MS1 cl]
    tgl24_jog MM3 [dev MM3 cr] $xlb
    li_v $xlb $yn0 $yp1
    set xlb2 [g5 [expr {$x2 + 0.13}]]
    li_v $xlb2 [expr {[r m1_rn] - 0.165}] [expr {$yl + $hl}]
    li_h $yl $x2 $xlb2
    via $xlb2 [r m1_rn] ; via $xlb [r m1_rn]
    m1h m1_rn $xlb2 $xlb
    via [dev MM3 cr] [r m1_rp] ; via [dev MS2 cr] [r m1_rp]
    m1h m1_rp [dev MM3 cr] [dev MS2 cr]

    # ---- SL: n c5|c6 strap up to H, H bar to c6|c7 (up to p), down to L at
    # the jog, L bar over c7 to the c8 pad
    set xsl [g5 [expr {($x5 + $x6) / 2.0}]]
    tgl24_jog MS1 [dev MS1 cr] [dev MS8 cl]
    li_v $xsl $yn0 [expr {$yu + $hl}]
    set xsj [g5 [expr {$x6 + 0.47}]]
    li_h $yu $xsl $xsj
    li_v [dev MS5 cr] $yu $yp1
    tgl24_jog MS5 [dev MS5 cr] [dev MS2 cl]
    li_v $xsj [expr {$yl - $hl}] [expr {$yu + $hl}]
    li_h $yl $xsj $x8

    # ---- SB: MS3/MS4 outputs strapped at c8 right; RN back to the c6 pad;
    # L bar to the output buffer pad
    set xsb [g5 [expr {$x8 + 0.40}]]
    tgl24_jog MS4 [dev MS4 cr] $xsb
    tgl24_jog MS3 [dev MS3 cr] $xsb
    li_v $xsb $yn0 $yp1
    li_h $yl $xsb $xp9
    set xsb2 [g5 [expr {$x6 + 0.13}]]
    li_v $xsb2 [expr {[r m1_rn] - 0.165}] [expr {$yl + $hl}]
    li_h $yl $x6 $xsb2
    via $xsb2 [r m1_rn] ; via $xsb [r m1_rn]
    m1h m1_rn $xsb2 $xsb

    # ---- Q: output strap right of the (last) output finger ----------------
    if {$nf == 1} {
        set xq [g5 [expr {$x9 + 0.40}]]
        tgl24_jog MO2_0 [dev MO2_0 cr] $xq
        tgl24_jog MO1_0 [dev MO1_0 cr] $xq
    } else {
        set xq [dev MO2_0 cr]
    }
    li_v $xq $yn0 $yp1
    # Q pin on a track: widen the strap's n-band li left to the track below
    # it (it stays >= 0.2 from the GND stub left of the output gate)
    set xqt [tgl24_track $xq -1]
    li_rect [expr {$xqt - 0.05}] $yn0 $xq [expr {$yn1 + $se}]

    # ---- clock buffers: CKI strap left of k2 (on RL), CKB strap right of k1 (on RU)
    set xci [g5 [expr {$k2 - 0.40}]]
    tgl24_jog MC4 [dev MC4 cl] $xci
    tgl24_jog MC3 [dev MC3 cl] $xci
    li_v $xci $yn0 $yp1
    via $xci [r m1_rl]
    set xcb [g5 [expr {$k1 + 0.40}]]
    tgl24_jog MC2 [dev MC2 cr] $xcb
    tgl24_jog MC1 [dev MC1 cr] $xcb
    li_v $xcb $yn0 $yp1
    via $xcb [r m1_ru]
    m1h m1_ru $x1 $xcb
    m1h m1_rl $x3 $xci

    # ---- template, pins, labels -----------------------------------------------
    template_finish $name
    power_ports
    set h 0.085 ; set pv 0.165
    pin D   [expr {$x0-$h}] [expr {$yl-$pv}] [expr {$x0+$h}] [expr {$yl+$pv}] 6 input
    pin CLK [expr {$xct-$hl}] [expr {$yl-$hl}] [expr {$k1+$h}] [expr {$yl+$hl}] 1 input
    pin Q   [expr {$xqt-0.05}] $yn0 [expr {$xq+$h}] [expr {$yn1+$se}] 7 output
    node_label LKP $xlk 0.95
    node_label LKB $xlb 0.95
    node_label SL  $xsl 0.95
    node_label SB  $xsb 0.95
    node_label DN  $xdn 0.95
    node_label CKB $xcb 0.95
    node_label CKI $xci 0.95
}
