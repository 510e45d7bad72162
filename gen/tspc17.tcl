#---------------------------------------------------------------------------
# tspc17.tcl -- TSPC17-V1 and TSPC17-V2 positive-edge D flip-flops
# (Ranasinghe & Gerez, Fig. 3(a)/(b)) for the 0.5 V island: nfet_01v8_lvt and
# pfet_01v8 only.  Two topologies, yafl::tspc17v1 and yafl::tspc17v2, built
# from three blocks (n row below, p row above, gate pads in the channel on
# rows L/U, met1 on rows RN/RL/RU/RP); ~ = two contacts bridged by diffusion:
#   A  master input : V2 with a two-finger M1 (the cells): tspc17_master_v2f
#                     V2  n  SN|M9 CLK|GND|M5 D|SN~SN|M4 LKP|SP
#                     V1  n  GND|M5 D|SN~SN|M4 LKP|SP   then  SN|M9 LKP|LN
#                         p  SP|M2 CLK|P1|M1 D|VPWR ~ VPWR|M3 LKP|SP
#   B  master eval + the slave's clocked half, one n chain:
#                         n  LKP|M8 SP|LN|M10 CLK|GND|M13 CLK|QN|M12 LKP|QB
#                         p  VPWR|M6 SP|LKP|M7 CLK|VPWR ~ VPWR|M11 LKP|QB
#   C  keeper+output:     n  QN|M15 Q|GND|M17 QB|Q...
#                         p  QB|M14 Q|VPWR|M16 QB|Q...   (M14's QB bridged to M11's)
# Long nets: CLK on RL, LKP on RU, SP on RP; QN on RN, QB on RL.
# Where the width goes: every n device's L plus 0.29 per contact, 0.56 per
# break between chains (three or four), 0.34 per bridge (at every change of
# W along a chain: a wider diffusion must not reach the next gate's end cap).
# Sizes: one table per (version, drive), see yafl::tspc17_sizes below.
#---------------------------------------------------------------------------

#---------------------------------------------------------------------------
# Size table.  Every device's W and L (um) comes from one dict per (version,
# drive), keyed as in the hand CDL:  M1 {w l} ... M17 {w l}, plus finger
# counts f1 f8 f11 f16 f17 (M1, M8, M11, M16, M17 are drawn as that many equal
# fingers of W/f each; W is the CDL total).  f8 is 1 or 2 (an nfet finger
# is at most 0.61 wide: 0.84 needs two), f11 is 1, f1 is 1 (V1) or 2 (V2).  To resize a cell, edit its entry below
# (the CDL must say the same W/L, LVS checks it).  A generator call may also
# pass `sizes {M9 {0.42 1.0} ...}` to override entries of the table (used for
# scratch size studies under build/; committed cells use the table).
#
# Sizes, checked on the extracted layout at 15 corners (tt ss ff sf fs x -40 25
# 125 C, 0.5 V, every clock of the ladder up to the corner's target:
# checks/corner_deck.py; reports/corners.md).  X2/X4 drive 2x/4x the X1 load
# (2 fF); V2's within 20% of X1's clk-to-Q at 0.5 V tt (V1's not yet: its M11
# and output were sized for the earlier V1); the longer M12/M13 are
# stronger (lvt L=0.25 vs 0.15).  X4: a bigger M11+M13 or M8/M10 loads LKP/SP
# more than it gains, so only M11 and the output grow.
# M6/M7 at 0.5 (issue 10): the LKP precharge (M7) must finish within half a
# 10 kHz period at sf -40 C, where a 0.42/0.15 pfet gives ~40 pA at 0.5 V
# (3600x below the lvt nfet), and within the ss targets; at 0.63 the fast
# precharge overlaps the falling CLK edge while M13 still conducts, and at ff
# 125 C the slave loses its 0 (QB discharged through M12/M13).
# V2 M1 1.68 in two fingers, M9 L=1.5, M5 L=0.35 (issue 10; docs/tspc17_clockload.md):
# at sf -40 C the D pull-up M1-M2 (two svt pfets in series, 54 pA) must lift SP
# and SN within the quarter period the pattern gives D; a wide M1 (not clocked)
# gives M2 nearly all of VPWR, and with it all 15 corners pass on the extraction.
# The clocked M9 (60 % of the clock gate area at L=2) can then be 1.5 long:
# L=1.0/1.25 lose the static capture of a 0 at sf -40 C (hand CDL, wiring
# estimates).  M5 L=0.35: the two M1 fingers leak 28 nA at fs 125 C with D=1,
# which the D=1 pull-down M4-M5 at L=0.15 (45 nA each) did not beat (SP stuck at
# 0.44 V on the extraction); an lvt M5 at L=0.35 carries 5x more there.
# V1 keeps M9 L=2 (LKP-gated there: no clock cost) and M1 0.84.
# V1 (issue 10): four near-minimum clocked gates (M2 M7 M10 M13); the master
# race is won by M9's length (L=2; gated by LKP, so free of clock load) and
# the wide two-finger M8; non-clocked lvt nfets at
# L=0.35-0.5, the strong lvt length at the slow-n corners.
#---------------------------------------------------------------------------
proc yafl::tspc17_sizes {ver drive} {
    set s [dict create \
        M1  {0.84 0.15}   M2  {0.84 0.15}   M3  {0.42 0.15}   M4  {0.42 0.15} \
        M5  {0.42 0.15}   M6  {0.5 0.15}    M7  {0.5 0.15}    M8  {0.55 0.5}  \
        M9  {0.42 2.0}    M10 {0.55 0.5}    M11 {0.42 0.15}   M12 {0.42 0.15} \
        M13 {0.42 0.15}   M14 {0.42 0.5}    M15 {0.42 0.15}   M16 {0.84 0.15} \
        M17 {0.42 0.15}   f1 1  f8 1  f11 1  f16 2  f17 1]
    if {$ver eq "v1"} {
        dict set s M4 {0.42 0.5} ; dict set s M5 {0.42 0.5}
        # M6/M7 stay 0.42: at 0.5 the LKP li of M6 comes 0.03 um from V1's SP jumper
        # (li.3); the wider M7 would lift ss 25 C from 200 kHz to 500 kHz (scratch run)
        dict set s M6 {0.42 0.15} ; dict set s M7 {0.42 0.15}
        dict set s M8 {0.84 0.35} ; dict set s f8 2 ; dict set s M10 {0.42 0.25}
        dict set s M12 {0.42 0.35} ; dict set s M13 {0.42 0.25}
        dict set s M15 {0.42 0.5} ; dict set s M17 {0.42 0.5}
        # drive grows M11 and the output only (M13 is clocked)
        switch -- $drive {
            1 { }
            2 { dict set s M11 {0.63 0.15} ; dict set s M16 {1.26 0.15} ; dict set s M17 {0.84 0.5}
                dict set s f16 3 ; dict set s f17 2 }
            4 { dict set s M11 {0.84 0.15} ; dict set s M16 {1.68 0.15} ; dict set s M17 {1.26 0.5}
                dict set s f16 4 ; dict set s f17 3 }
            default { error "tspc17: drive $drive not available (1, 2 or 4)" }
        }
        return $s
    }
    # V2 (issue 10): M1 in two fingers, M9 L=1.5 (see the notes above).  X2/X4:
    # M17 at L=0.25 (stronger lvt): the clk-to-Q fall 4.6 % faster than before
    # issue 10's re-sizing, the rise 2-3 % slower, same width
    dict set s M1 {1.68 0.15} ; dict set s f1 2 ; dict set s M9 {0.42 1.5} ; dict set s M5 {0.42 0.35}
    switch -- $drive {
        1 { # M10 at M13's width (X1: 0.42; X2/X4 keep 0.55, as their M13: one
            # diffusion, no bridge): less on CLK, every corner still passes.  M12
            # and M17 at L=0.25 (stronger lvt, not clocked) win back the clk-to-Q
            # the narrower M10 costs
            dict set s M10 {0.42 0.5} ; dict set s M12 {0.42 0.25} ; dict set s M17 {0.42 0.25} }
        2 { dict set s M11 {0.63 0.15} ; dict set s M12 {0.42 0.25} ; dict set s M13 {0.55 0.25}
            dict set s M16 {1.26 0.15} ; dict set s M17 {0.84 0.25} ; dict set s f16 3 ; dict set s f17 2 }
        4 { dict set s M11 {0.84 0.15} ; dict set s M12 {0.42 0.25} ; dict set s M13 {0.55 0.25}
            dict set s M16 {1.68 0.15} ; dict set s M17 {1.26 0.25} ; dict set s f16 4 ; dict set s f17 3 }
        default { error "tspc17: drive $drive not available (1, 2 or 4)" }
    }
    return $s
}

proc yafl::tspc17_defaults {} { return [dict create drive 1 sizes {}] }
proc yafl::tspc17v2_defaults {} { return [tspc17_defaults] }
proc yafl::tspc17v1_defaults {} { return [tspc17_defaults] }
# The table merged with the call's overrides, checked; stored back as `S`
# (finger widths w/f already divided out: M11/M16/M17 hold the finger W).
proc yafl::tspc17_check {ver p} {
    set s [dict merge [tspc17_sizes $ver [dict get $p drive]] [dict get $p sizes]]
    foreach k [dict keys $s] {
        if {$k ni {f1 f8 f11 f16 f17} && ![regexp {^M([1-9]|1[0-7])$} $k]} { error "tspc17: unknown size key $k" }
    }
    for {set i 1} {$i <= 17} {incr i} {
        if {![dict exists $s M$i]} { error "tspc17: size table lacks M$i" }
        lassign [dict get $s M$i] w l
        set f [expr {$i in {1 8 11 16 17} ? [dict get $s f$i] : 1}]
        set wf [g5 [expr {$w / double($f)}]]
        if {abs($wf * $f - $w) > 1e-6} { error "tspc17: M$i W=$w does not split into $f fingers on the 5 nm grid" }
        if {$wf < 0.42 - 1e-9 || $l < 0.15 - 1e-9} { error "tspc17: M$i finger $wf/$l below 0.42/0.15" }
        dict set s M$i [list $wf $l]
    }
    # M8 as two fingers LN|M8|LKP|M8_2|LN (an nfet wider than the n row allows)
    if {[dict get $s f8] ni {1 2}} { error "tspc17: f8 must be 1 or 2" }
    if {[dict get $s f11] != 1} { error "tspc17: f11 must be 1" }
    # M1 in two fingers: V2 only (block A drawn by tspc17_master_v2f)
    if {[dict get $s f1] ni {1 2} || ([dict get $s f1] == 2 && $ver ne "v2")} { error "tspc17: f1 must be 1, or 2 for V2" }
    dict set p S $s
    return $p
}
proc yafl::tspc17v2_check {p} { tspc17_check v2 $p }
proc yafl::tspc17v1_check {p} { tspc17_check v1 $p }
# W/L of device i from the checked table
proc yafl::tspc17_wl {p i} { return [dict get $p S M$i] }
proc yafl::tspc17v2_draw {name p} { tspc17_draw $name v2 $p }
proc yafl::tspc17v1_draw {name p} { tspc17_draw $name v1 $p }

#---------------------------------------------------------------------------
# Block A+B, one copy.  x0 = gate x of its first n device.  s = name suffix.
# Returns the pad and wiring positions the top level needs.
#---------------------------------------------------------------------------
proc yafl::tspc17_master {ver x0 p} {
    if {$ver eq "v2" && [dict get $p S f1] == 2} { return [tspc17_master_v2f $x0 $p] }
    for {set i 1} {$i <= 10} {incr i} { lassign [tspc17_wl $p $i] w$i l$i }
    set n nfet_01v8_lvt ; set pf pfet_01v8
    set yl [r pad_lo] ; set yu [r pad_hi] ; set ph [band_h]
    set out [dict create]
    if {$ver eq "v2"} {
        chain $x0 [list M9 $n $w9 $l9  M5 $n $w5 $l5]
        # M4 one diffusion-bridge further (SN~SN) so that M3 above it clears M1's wide diffusion
        chain [g5 [expr {max([dev M5 x] + 1.0 + ($l3 - $l4)/2.0, [dev M5 x] + ($l4 + $l5)/2.0 + 0.63)}]] [list M4 $n $w4 $l4]
        diff_bridge M5 M4
        # M1 left-aligned in M5's gate puts M2 right-aligned in M9's
        chain [g5 [expr {[dev M5 gx0] + $l1/2.0 - ($l1 + $l2)/2.0 - [r sd_ext]}]] [list M2 $pf $w2 $l2  M1 $pf $w1 $l1]
        link M2 M9
        to_rail M9 [dev M9 cr]
        # CLK pad over M9's gate (M2 shares that poly): inside a long gate, else
        # hanging left of a short one; poly 0.21 and li 0.17 clear of the D pad
        set xclk [expr {max([dev M9 x] - 0.40, [dev M9 gx0] + 0.15 - 0.165)}]
        set xclk [g5 [expr {min($xclk, min([dev M5 x] - 0.135, [dev M5 gx0]) - 0.21 - 0.165)}]]
        if {$xclk + 0.165 < [dev M9 gx0] + 0.15 - 1e-9} { error "tspc17: no room for the CLK pad on M9" }
        paint_rect poly [expr {$xclk-0.165}] [lindex [poly_y M9] 1] [expr {$xclk+0.165}] $yl
        # a short M9 leaves less than poly.2 between this stripe and the M2 link: fill it
        set gap [expr {[dev M2 gx0] - ($xclk + 0.165)}]
        if {$gap > 1e-9 && $gap < 0.21 - 1e-9} {
            paint_rect poly [expr {$xclk+0.165}] [lindex [poly_y M9] 1] [dev M2 gx0] [expr {$yl + [band_h]}]
        }
        # SN on RN: M9's far contact and the M5/M4 pair
        via [dev M9 cl] [r m1_rn] ; via [dev M5 cr] [r m1_rn]
        m1h m1_rn [dev M9 cl] [dev M5 cr]
    } else {
        # V1: M5 long (it must beat M9 feeding SN from LN at the fs corner)
        chain $x0 [list M5 $n $w5 $l5]
        # M4 clears M5 by a contact pair (SN~SN) and lets M3 above it clear M1
        # (and the bridged SN contacts stay 0.34 apart)
        chain [g5 [expr {max([dev M5 gx1] + 0.705, [dev M5 x] + 1.0 + ($l3 - $l4)/2.0, \
                              [dev M5 x] + ($l4 + $l5)/2.0 + 0.63)}]] [list M4 $n $w4 $l4]
        diff_bridge M5 M4
        # M1 over M5, M2 one bridged contact pair to the left (room for two row-L pads)
        set xm1 [dev M5 x]
        fet M1 $pf $w1 $l1 $xm1
        fet M2 $pf $w2 $l2 [g5 [expr {$xm1 - 0.78}]]
        diff_bridge M2 M1
        to_rail M5 [dev M5 cl]
        # M9: long LKP-gated device from SN to LN, between block A and B
        fet M9 $n $w9 $l9 [after M4 $l9]
        # CLK pad on M2's own stripe
        set xclk [dev M2 x]
        gate_stripe M2 [expr {$yl-$ph}] [lindex [poly_y M2] 0]
        # SN on RN: the M5/M4 pair and M9's left contact
        via [dev M5 cr] [r m1_rn] ; via [dev M9 cl] [r m1_rn]
        m1h m1_rn [dev M5 cr] [dev M9 cl]
    }
    pad $xclk pad_lo
    dict set out xclk $xclk
    # M3 right-aligned on M4 (their SP contacts line up for the strap)
    fet M3 $pf $w3 $l3 [g5 [expr {[dev M4 gx1] - $l3/2.0}]]
    link M1 M5 ; link M3 M4
    to_rail M1 [dev M1 cr] ; to_rail M3 [dev M3 cl]
    # D pad on the M1/M5 stripe; narrow poly clears M2's stripe.  A long M5
    # gets its full width up to the pad (no poly notch under it).
    pad [dev M5 x] pad_lo 0 v h
    if {[dev M5 l] > 0.15} {
        paint_rect poly [dev M5 gx0] [lindex [poly_y M5] 1] [dev M5 gx1] $yl
    }
    dict set out xd [dev M5 x]
    # LKP pad for M3/M4 in the upper row, leaning left of the SP strap
    set xlkp [g5 [expr {[dev M4 x] - 0.20}]]
    paint_rect poly $xlkp [expr {$yu-$ph}] [dev M4 gx1] [expr {$yu+$ph}]
    pad $xlkp pad_hi
    dict set out xlkp $xlkp
    # CLK leaves its pin pad on row RU and drops back to row RL past the D pad,
    # so that no met1 covers D's li pad (the router needs a via spot on it)
    set xjog [g5 [expr {[dev M5 x] + 0.165 + 0.145}]]
    if {$xjog + 0.115 + 0.14 > $xlkp - 0.145 + 1e-9} {
        error "tspc17: no room for the CLK jog between the D and LKP pads"
    }
    dict set out xjog $xjog
    if {$ver eq "v1"} {
        # M9's gate is LKP too: a row-L poly bar from M4's stripe onto M9's gate
        set e9 [expr {min([dev M9 gx0] + 0.30, [dev M9 gx1])}]   ;# no further than a short gate
        poly_bar [dev M4 gx0] $e9 pad_lo
        # a long M4 gets its full width up to the bar (no notch)
        paint_rect poly [dev M4 gx0] [lindex [poly_y M4] 1] [dev M4 gx1] $yl
        paint_rect poly [dev M9 gx0] [lindex [poly_y M9] 1] $e9 $yl
    }
    # SP strap: M4 right contact up to M3 right contact
    li_v [dev M4 cr] [dev M4 dy1] [dev M3 dy0]
    node_label SP [dev M4 cr] 1.0

    # SP on RP: M2's left contact and the SP strap (V1 carries it on to block B)
    via [dev M2 cl] [r m1_rp] ; via [dev M4 cr] [r m1_rp]
    dict set out first [expr {$ver eq "v2" ? "M4" : "M9"}]
    return $out
}

#---------------------------------------------------------------------------
# V2 block A with M1 in two fingers (issue 10: at sf -40 C the D pull-up M1-M2
# must lift SP and SN within a quarter period; a wide M1 gives the clocked M2
# nearly all of VPWR, so M2 stays 0.84 and M9 can be shorter; docs/tspc17_clockload.md):
#   n  SN|M5 D|GND|M9 CLK|SN|M4 LKP|SP          (SN's two ends joined on RN)
#   p  P1|M1_2 D|VPWR|M1 D|P1|M2 CLK|SP ~~ VPWR|M3 LKP|SP   (P1 joined, SP to M3, on RP)
# M1 sits on M5's stripe (the D pad there, M1_2 joins on a row-L bar), M2 on
# M9's long gate; the CLK pad is over M9 right of the D pad, so CLK leaves on
# RL without the jog over D.  M3/M4 and what block B needs of them as in V2.
#---------------------------------------------------------------------------
proc yafl::tspc17_master_v2f {x0 p} {
    for {set i 1} {$i <= 10} {incr i} { lassign [tspc17_wl $p $i] w$i l$i }
    set n nfet_01v8_lvt ; set pf pfet_01v8
    set yl [r pad_lo] ; set yu [r pad_hi] ; set ph [band_h] ; set sd [r sd_ext]
    set out [dict create]
    if {$w9 != $w4} { error "tspc17: v2f shares M9's SN contact with M4 (equal widths)" }
    if {$l1 > $l5 + 1e-9} { error "tspc17: v2f puts M1 on M5's stripe (M1 no longer than M5)" }
    chain $x0 [list M5 $n $w5 $l5  M9 $n $w9 $l9  M4 $n $w4 $l4]
    # M1 right-aligned in M5's gate puts M2 left-aligned in M9's
    chain [g5 [expr {[dev M5 gx1] - $l1/2.0 - $l1 - $sd}]] [list M1_2 $pf $w1 $l1  M1 $pf $w1 $l1  M2 $pf $w2 $l2]
    if {[dev M2 gx0] < [dev M9 gx0] - 1e-9 || [dev M2 gx1] > [dev M9 gx1] + 1e-9} {
        error "tspc17: v2f needs M2 over M9's gate (M9 too short)"
    }
    # M3 right-aligned on M4 (their SP contacts line up for the strap)
    fet M3 $pf $w3 $l3 [g5 [expr {[dev M4 gx1] - $l3/2.0}]]
    if {[dev M3 dx0] - [dev M2 dx1] < [r diff_space] - 1e-9} { error "tspc17: v2f M3 crowds M2" }
    link M1 M5 ; link M2 M9 ; link M3 M4
    to_rail M5 [dev M5 cr] ; to_rail M1 [dev M1 cl] ; to_rail M3 [dev M3 cl]
    # D: pad on the M1/M5 stripe, M1_2 joins on a row-L bar
    gate_stripe M1_2 [expr {$yl - $ph}] [lindex [poly_y M1_2] 0]
    poly_bar [dev M1_2 gx0] [dev M1 gx1] pad_lo
    # pad poly as tall as the bar (a taller pad leaves a notch against M1_2's stripe)
    pad [dev M5 x] pad_lo 0 h h
    # a long M5 gets its full width up to the bar (no poly notch under it)
    paint_rect poly [dev M5 gx0] [lindex [poly_y M5] 1] [dev M5 gx1] $yl
    dict set out xd [dev M5 x]
    # CLK pad over M9, 0.6 right of D (D's router via clears its landing); poly
    # block from M2's stripe down to M9's gate (no notch between pad and gate)
    set xclk [g5 [expr {[dev M5 x] + 0.6}]]
    if {$xclk + 0.165 > [dev M9 gx1] + 1e-9} { error "tspc17: v2f CLK pad past M9's gate" }
    paint_rect poly [dev M2 gx0] [lindex [poly_y M9] 1] [expr {max($xclk + 0.165, [dev M2 gx1])}] [expr {$yl + $ph}]
    pad $xclk pad_lo
    dict set out xclk $xclk
    # LKP pad for M3/M4 in the upper row, leaning left of the SP strap
    set xlkp [g5 [expr {[dev M4 x] - 0.20}]]
    paint_rect poly $xlkp [expr {$yu-$ph}] [dev M4 gx1] [expr {$yu+$ph}]
    pad $xlkp pad_hi
    dict set out xlkp $xlkp
    # SP strap: M4 right contact up to M3 right contact
    li_v [dev M4 cr] [dev M4 dy1] [dev M3 dy0]
    node_label SP [dev M4 cr] 1.0
    # SN on RN: M5's far contact and the M9/M4 contact
    via [dev M5 cl] [r m1_rn] ; via [dev M9 cr] [r m1_rn]
    m1h m1_rn [dev M5 cl] [dev M9 cr]
    # on RP: P1 (M1_2's far contact to the M1/M2 contact), SP (M2 to the strap)
    via [dev M1_2 cl] [r m1_rp] ; via [dev M1 cr] [r m1_rp]
    m1h m1_rp [dev M1_2 cl] [dev M1 cr]
    via [dev M2 cr] [r m1_rp] ; via [dev M4 cr] [r m1_rp]
    m1h m1_rp [dev M2 cr] [dev M4 cr]
    dict set out first M4
    dict set out nojog 1
    return $out
}

#---------------------------------------------------------------------------
# Block C: slave latch and output stage for a drive.  m7/m8 = block B devices
# the slave joins (CLK bar to M7; spacing from M8).
#---------------------------------------------------------------------------
# Place device `name` after `prev` on the shared contact, or -- when their
# widths differ -- on its own contact 0.34 further and bridged: the wider
# diffusion must not reach the narrower gate (poly.4 at its end cap).
proc yafl::tspc17_next {prev name type w l} {
    set x [expr {[dev $prev gx1] + [r sd_ext] + $l/2.0}]
    if {$w != [dev $prev w]} { set x [expr {$x + 0.34}] }
    fet $name $type $w $l [g5 $x]
    if {$w != [dev $prev w]} { diff_bridge $prev $name }
}

#---------------------------------------------------------------------------
# Block B (master evaluation) and the slave's clocked half share one n chain:
#   n  [LN|M8_2|]LKP|M8 SP|LN|M10 CLK|GND|M13 CLK|QN|M12 LKP|QB
#   p            VPWR|M6 SP|LKP|M7 CLK|VPWR ~ VPWR|M11 LKP|QB
# M13 shares M10's ground contact and their CLK pad (row L, between the
# stripes).  LKP: M8's left contact rises, the M6|M7 contact drops, to row RU.
# SP reaches the M6/M8 gate by a row-U pad just left of the LKP li: V2 from
# block A's SP strap next door, V1 by a jumper from row RP (the p row above
# M9 is empty).  first = last n device of block A.
#---------------------------------------------------------------------------
proc yafl::tspc17_eval {ver p first} {
    for {set i 6} {$i <= 13} {incr i} { lassign [tspc17_wl $p $i] w$i l$i }
    set n nfet_01v8_lvt ; set pf pfet_01v8
    set yl [r pad_lo] ; set yu [r pad_hi] ; set ph [band_h] ; set sd [r sd_ext]
    set f8 [dict get $p S f8]
    set out [dict create]
    # ---- n chain.  M8 one diffusion space after block A (after its second
    # finger if any); V2: the SP pad poly (0.34 left of M8's LKP contact)
    # stays 0.21 from M4's stripe
    set x8 [after $first $l8]
    if {$f8 == 2} { set x8 [expr {$x8 + $l8 + $sd}] }
    if {$ver eq "v2"} { set x8 [expr {max($x8, [dev M4 gx1] + 0.715 + 0.145 + $l8/2.0)}] }
    set x8 [g5 $x8]
    if {$ver eq "v1" && $f8 == 2} {
        # V1: M9's LN contact is the second finger's, so the chain runs on from M9
        tspc17_next M9 M8_2 $n $w8 $l8
        set x8 [g5 [expr {[dev M8_2 gx1] + $sd + $l8/2.0}]]
    }
    fet M8 $n $w8 $l8 $x8
    tspc17_next M8 M10 $n $w10 $l10
    tspc17_next M10 M13 $n $w13 $l13
    if {$f8 == 2 && $ver eq "v2"} { chain [g5 [expr {$x8 - $l8 - $sd}]] [list M8_2 $n $w8 $l8] }
    # ---- p: M6 in M8's gate, M7 in M10's (shared LKP contact, or two
    # contacts 0.34 apart and bridged when the widths differ)
    set t8 [expr {abs($l8 - $l6) / 2.0}] ; set t10 [expr {abs($l10 - $l7) / 2.0}]
    set e [expr {($l6 + $l7) / 2.0 + $sd}]
    set d [expr {[dev M10 x] - $x8}]
    set g [expr {$w6 == $w7 && $e >= $d - $t8 - $t10 - 1e-9 ? $e : max($e + 0.34, $d - $t8 - $t10)}]
    if {$g > $d + $t8 + $t10 + 1e-9} { error "tspc17: M6/M7 do not fit over M8/M10 (lengthen M8/M10 or match widths)" }
    set x6 [g5 [expr {max($x8 - $t8, [dev M10 x] - $t10 - $g)}]]
    fet M6 $pf $w6 $l6 $x6
    fet M7 $pf $w7 $l7 [g5 [expr {$x6 + $g}]]
    if {$g > $e + 1e-9} { diff_bridge M6 M7 }
    link M6 M8 ; link M7 M10
    to_rail M10 [dev M10 cr] ; to_rail M6 [dev M6 cl] ; to_rail M7 [dev M7 cr]
    # ---- CLK pad between the M10 and M13 stripes, on a row-L bar
    set xclk2 [g5 [expr {([dev M10 x] + [dev M13 x]) / 2.0}]]
    gate_stripe M10 [lindex [poly_y M10] 1] $yl
    gate_stripe M13 [lindex [poly_y M13] 1] [expr {$yl+$ph}]
    set clkend [expr {max([dev M13 gx1], $xclk2 + 0.165)}]
    poly_bar [expr {min([dev M10 gx0], $xclk2 - 0.165)}] $clkend pad_lo
    pad $xclk2 pad_lo
    # ---- M12 (QN shared with M13, or bridged further on) under M11.  The
    # LKP pad sits on their stripe, li 0.17 left of the QB strap: in row U
    # (mcon straight on RU) when M11 leaves that row free, else in row L past
    # the CLK pad with a via up to RU.
    set upad [expr {[r pdiff_y1] - $w11 >= [r pdiff_min] - 1e-9}]
    set x12 [expr {[dev M13 gx1] + $sd + $l12/2.0}]
    if {$upad} {
        # pad poly 0.21 clear of M7's stripe
        set need [expr {[dev M7 gx1] + 0.21 + 0.165 + 0.275 - $l12/2.0}]
    } else {
        # pad li 0.17 from the CLK pad and poly 0.21 from the CLK bar; landing 0.14 from QB's
        set xl [expr {max($xclk2 + 0.5, $clkend + 0.21 + 0.165)}]
        set need [expr {$xl + 0.43 - 0.145 - $l12/2.0}]
    }
    if {$need > $x12 + 1e-9 || $w12 != $w13} { set x12 [expr {max($need, [dev M13 gx1] + $sd + 0.34 + $l12/2.0)}] }
    fet M12 $n $w12 $l12 [g5 $x12]
    if {[dev M12 cl] != [dev M13 cr]} { diff_bridge M13 M12 }
    # M11 right-aligned on M12 (QB contacts line up); VPWR bridged to M7
    if {[dict get $p S f11] != 1} { error "tspc17: M11 is one finger (f11 1)" }
    fet M11 $pf $w11 $l11 [g5 [expr {[dev M12 gx1] - $l11/2.0}]]
    set gap [expr {[dev M11 cl] - [dev M7 cr]}]
    if {abs($gap) > 1e-9} {
        if {$gap < 0.34 - 1e-9} { error "tspc17: M11 crowds M7 (VPWR contacts $gap apart)" }
        diff_bridge M7 M11
    }
    link M11 M12
    to_rail M11 [dev M11 cl]
    if {$upad} {
        set xlkp2 [g5 [expr {[dev M12 cr] - 0.42}]]
        pad $xlkp2 pad_hi 1 h h
        poly_bar [expr {$xlkp2 - 0.165}] [expr {min([dev M11 gx1], [dev M12 gx1])}] pad_hi
    } else {
        set xlkp2 [g5 [expr {[dev M12 cr] - 0.43}]]
        gate_stripe M12 [lindex [poly_y M12] 1] [expr {$yl+$ph}]
        pad $xlkp2 pad_lo 1 h h
        poly_bar [expr {$xlkp2 - 0.165}] [dev M12 gx1] pad_lo
        m1v $xlkp2 m1_rl m1_ru
    }
    # ---- LKP: n contact up, p contact down, both onto RU
    li_v [dev M8 cl] [dev M8 dy1] [expr {$yu + 0.085}]
    via [dev M8 cl] [r m1_ru]
    node_label LKP [dev M8 cl] $yl
    li_v [dev M6 cr] [expr {$yu - 0.085}] [dev M6 dy0]
    via [dev M6 cr] [r m1_ru]
    # ---- SP pad (row U) left of the LKP li; a second M8 finger joins under it
    set xsp [g5 [expr {[dev M8 cl] - 0.34}]]
    pad $xsp pad_hi 0 h v
    poly_bar [expr {$xsp - 0.165}] [dev M6 gx1] pad_hi
    if {$f8 == 2} { gate_stripe M8_2 [lindex [poly_y M8_2] 1] [expr {$yu+$ph}] }
    if {$ver eq "v2"} {
        # as tall as the pad, so that strap and pad leave no li notch
        li_rect [dev M4 cr] [expr {$yu - 0.165}] $xsp [expr {$yu + 0.165}]
    } else {
        li_v $xsp [expr {$yu - 0.085}] [expr {[r m1_rp] + 0.085}]
        via $xsp [r m1_rp]
    }
    # ---- LN on RN: V1 from M9, a second M8 finger
    set ln {}
    if {$ver eq "v1"} { lappend ln [dev M9 cr] }
    if {$f8 == 2 && [dev M8_2 cl] != [lindex $ln end]} { lappend ln [dev M8_2 cl] }
    if {[llength $ln]} {
        lappend ln [dev M8 cr]
        foreach x $ln { via $x [r m1_rn] }
        m1h m1_rn [lindex $ln 0] [lindex $ln end]
    }
    # ---- QB strap M12 -> M11, via on RL (to the output's QB pad)
    li_v [dev M12 cr] [dev M12 dy1] [dev M11 dy0]
    via [dev M12 cr] [r m1_rl]
    dict set out xclk2 $xclk2 ; dict set out xlkp2 $xlkp2 ; dict set out xsp $xsp
    return $out
}

#---------------------------------------------------------------------------
# Block C: the slave's keeper and the output stage (drive scales the M16/M17
# fingers).  n  QN|M15 Q|GND|M17 QB|Q...   p  QB|M14 Q|VPWR|M16 QB|Q...
# M14's QB contact is bridged to M11's, M15 right-aligned in M14's gate.
#---------------------------------------------------------------------------
proc yafl::tspc17_slave {p} {
    for {set i 11} {$i <= 17} {incr i} { lassign [tspc17_wl $p $i] w$i l$i }
    set f16 [dict get $p S f16] ; set f17 [dict get $p S f17]
    set n nfet_01v8_lvt ; set pf pfet_01v8
    set yl [r pad_lo] ; set yu [r pad_hi] ; set ph [band_h] ; set sd [r sd_ext]
    set out [dict create]
    set d15 [expr {$l14/2.0 - $l15/2.0}]                 ;# M15 centre - M14 centre
    # M14: n chain one diffusion space past M12, p QB contact 0.34 past M11's
    set c [expr {[dev M12 dx1] + [r diff_space] + $sd + $l15/2.0 - $d15}]
    set c [g5 [expr {max($c, [dev M11 cr] + 0.34 + 0.145 + $l14/2.0)}]]
    set spec [list M15 $n $w15 $l15]
    for {set i 1} {$i <= $f17} {incr i} { lappend spec M17_$i $n $w17 $l17 }
    chain [g5 [expr {$c + $d15}]] $spec
    set spec [list M14 $pf $w14 $l14]
    for {set i 1} {$i <= $f16} {incr i} { lappend spec M16_$i $pf $w16 $l16 }
    chain $c $spec
    diff_bridge M11 M14
    li_rect [expr {[dev M11 cr] - 0.085}] [expr {[r pdiff_y1] - min($w11, $w14)}] \
            [expr {[dev M14 cl] + 0.085}] [r pdiff_y1]
    link M14 M15
    # QN on RN: M12's left contact to M15's
    via [dev M12 cl] [r m1_rn] ; via [dev M15 cl] [r m1_rn]
    m1h m1_rn [dev M12 cl] [dev M15 cl]
    # output fingers: M17_i under M16_i when the two chains line up (same
    # contacts); else every stripe runs to the QB bar and Q jogs (below)
    set qalign 1
    for {set i 1} {$i <= $f17} {incr i} {
        if {[dev M16_$i cl] != [dev M17_$i cl] || [dev M16_$i cr] != [dev M17_$i cr]} { set qalign 0 }
    }
    if {$qalign} {
        for {set i 1} {$i <= $f17} {incr i} { link M16_$i M17_$i }
    }
    # rails: M15/M17 GND contacts, M11/M14/M16 VPWR contacts
    to_rail M15 [dev M15 cr]
    for {set i 1} {$i <= $f17} {incr i} { if {$i % 2 == 0} { to_rail M17_$i [dev M17_$i cr] } }
    to_rail M14 [dev M14 cr]
    for {set i 1} {$i <= $f16} {incr i} { if {$i % 2 == 0} { to_rail M16_$i [dev M16_$i cr] } }
    # ---- poly: Q pad, QB bar over the output fingers
    # Q pad on M14's gate (upper row), 0.21 from the first M16 stripe; a
    # short M14 gets a narrow pad centred on its stripe (clears M11's too)
    if {$l14 >= 0.33} {
        set xq [g5 [expr {[dev M16_1 gx0] - 0.21 - 0.165}]]
        pad $xq pad_hi 0
        paint_rect poly [expr {$xq-0.165}] $yu [expr {$xq+0.165}] [lindex [poly_y M14] 0]
    } else {
        set xq [dev M14 x]
        pad $xq pad_hi 0 v h
        gate_stripe M14 $yu [lindex [poly_y M14] 0]
    }
    for {set i [expr {$qalign ? $f17 + 1 : 1}]} {$i <= $f16} {incr i} {
        gate_stripe M16_$i [expr {$yl-$ph}] [lindex [poly_y M16_$i] 0]
    }
    if {!$qalign} {
        for {set i 1} {$i <= $f17} {incr i} { gate_stripe M17_$i [lindex [poly_y M17_$i] 1] [expr {$yl+$ph}] }
    }
    set last M16_$f16
    set xqb [g5 [expr {max([dev $last x], [dev M17_$f17 gx1] - 0.075) + 0.20}]]
    # unaligned chains: the QB pad's li clears the Q strap rising from M17_1
    if {!$qalign} { set xqb [g5 [expr {max($xqb, [dev M17_1 cr] + 0.42)}]] }
    poly_bar [expr {min([dev M16_1 gx0], [dev M17_1 gx0])}] [expr {$xqb+0.165}] pad_lo
    pad $xqb pad_lo

    # ---- li: Q straps, Q bar to the Q pad
    set yn1 [dev M17_1 dy1] ; set yp0 [dev M16_1 dy0]
    set qstraps {}
    set qp {}
    for {set i 1} {$i <= $f16} {incr i 2} { lappend qp [dev M16_$i cr] }
    if {$qalign} {
        for {set i 1} {$i <= $f17} {incr i 2} {
            set xs [dev M17_$i cr]
            li_v $xs $yn1 $yp0
            lappend qstraps $xs
        }
        set xq1 [lindex $qstraps 0]
        set xqend $xq1
    } else {
        # unaligned: the first n Q contact rises to the Q bar, the first p Q
        # contact drops to it; further contacts join on RN / RP
        for {set i 1} {$i <= $f17} {incr i 2} { lappend qstraps [dev M17_$i cr] }
        set xq1 [lindex $qstraps 0] ; set xqp [lindex $qp 0]
        li_v $xq1 $yn1 [expr {$yu + 0.085}]
        li_v $xqp [expr {$yu - 0.085}] $yp0
        set xqend [expr {max($xq1, $xqp)}]
    }
    # the upper-row bar to the Q pad (0.8 um long, on track y=1.53) gives the
    # Q pin its li track point
    li_h $yu [expr {$xq - 0.165}] $xqend
    # p-only Q contacts (more M16 than M17 fingers, or unaligned chains) join on RP
    if {[llength $qp] > 1 && ([llength $qp] > [llength $qstraps] || !$qalign)} {
        foreach x $qp { via $x [r m1_rp] }
        m1h m1_rp [lindex $qp 0] [lindex $qp end]
    }
    if {[llength $qstraps] > 1} {
        foreach x $qstraps { via $x [r m1_rn] }
        m1h m1_rn [lindex $qstraps 0] [lindex $qstraps end]
    }
    # ---- met1: QB on RL from the strap to the output's QB pad
    m1h m1_rl [dev M12 cr] $xqb
    dict set out xq1 $xq1
    dict set out yq1 [expr {$qalign ? $yp0 : $yu + 0.085}]
    # right extent: diffusion + margin, or the QB pad's npc (licon + 0.1) 0.27 from the
    # edge -- kit cells carry npc up to their boundary (npc.2)
    dict set out right [expr {max([dev $last dx1] + 0.22, [dev M17_$f17 dx1] + 0.22, $xqb + [r licon]/2.0 + [r npc_edge])}]
    return $out
}

#---------------------------------------------------------------------------
# Whole cell.
#---------------------------------------------------------------------------
proc yafl::tspc17_draw {name ver p} {
    set margin 0.22                          ;# leftmost diffusion to the cell edge
    # a first pass at x=0 measures the cell; the second draws it centred on the sites
    foreach pass {measure draw} {
        if {$pass eq "measure"} { template_begin $name 80 __measure } else { template_begin $name $nsites }
        set x0 [expr {$pass eq "measure" ? 10.0 : $shift}]
        set m [tspc17_master $ver [g5 $x0] $p]
        set e [tspc17_eval $ver $p [dict get $m first]]
        set sl [tspc17_slave $p]
        if {$pass eq "measure"} {
            # leftmost: diffusion + margin, and pfet gates 0.56 from the corner hvtp
            set hg [expr {[r hvtp_corner] + [r hvtp_gate]}]
            set left [expr {min([dev M9 dx0], [dev M5 dx0]) - $margin}]
            foreach d {M2 M1_2} {
                if {[catch {dev $d dx0}]} continue
                set left [expr {min($left, [dev $d dx0] - $margin, [dev $d gx0] - $hg)}]
            }
            set right [expr {max([dict get $sl right], [dev M16_[dict get $p S f16] gx1] + $hg)}]
            set w [expr {$right - $left}]
            set nsites [expr {int(ceil($w / [r site] - 1e-9))}]
            set slack [expr {$nsites * [r site] - $w}]
            set shift [g5 [expr {$x0 - $left + $slack / 2.0}]]
            # D's router access: a track point on its pad whose via landing
            # clears the CLK jog (moved right up to 0.40 short of the LKP pad)
            # and whose li square clears the CLK pad.  Pick the shift within
            # the slack nearest the centre that gives one; else stay centred.
            set xt {}
            set best {}
            for {set k 0} {$k * 0.005 <= $slack + 1e-9} {incr k} {
                set u [expr {$x0 - $left + $k * 0.005 - $x0}]
                set xd [expr {[dict get $m xd] + $u}]
                if {[dict exists $m nojog]} {
                    # no jog: the via landing clears the CLK pad's landing right of D
                    set hi [expr {min($xd + 0.165, [dict get $m xclk] + $u - 0.145 - 0.14 - 0.145)}]
                } else {
                    set hi [expr {min($xd + 0.165, [dict get $m xlkp] + $u - 0.40 - 0.37)}]
                }
                set t [expr {0.23 + 0.46 * ceil(($xd - 0.08 - 0.23) / 0.46 - 1e-9)}]
                if {$t <= $hi + 1e-9} {
                    set dev [expr {abs($k * 0.005 - $slack / 2.0)}]
                    if {$best eq "" || $dev < $best} { set best $dev ; set shift [g5 [expr {$x0 + $u}]] ; set xt $t }
                }
            }
        }
    }
    # ---- long nets: CLK on RL (jogging over D on RU), LKP on RU, SP on RP
    if {[dict exists $m nojog]} {
        m1h m1_rl [dict get $m xclk] [dict get $e xclk2]
    } else {
        set xjog [dict get $m xjog]
        if {$xt ne ""} { set xjog [g5 [expr {max($xjog, $xt + 0.37)}]] }
        m1v [dict get $m xclk] m1_rl m1_ru
        m1h m1_ru [dict get $m xclk] $xjog
        m1v $xjog m1_rl m1_ru
        m1h m1_rl $xjog [dict get $e xclk2]
        m1h m1_rp [dev M2 cl] [expr {$ver eq "v1" ? [dict get $e xsp] : [dev M4 cr]}]
    }
    m1h m1_ru [dict get $m xlkp] [expr {max([dict get $e xlkp2], [dev M6 cr])}]
    # ---- flatten, template, labels
    flatten_as ${name}__draw $name
    template_finish $name
    power_ports
    set yl [r pad_lo]
    set xclk [dict get $m xclk]
    pin CLK [expr {$xclk-0.165}] [expr {$yl-0.085}] [expr {$xclk+0.165}] [expr {$yl+0.085}] 1 input
    set xd [dict get $m xd]
    pin D [expr {$xd-0.165}] [expr {$yl-0.085}] [expr {$xd+0.165}] [expr {$yl+0.085}] 6 input
    set xq1 [dict get $sl xq1]
    pin Q [expr {$xq1-0.085}] [dev M17_1 dy1] [expr {$xq1+0.085}] [dict get $sl yq1] 7 output
}
