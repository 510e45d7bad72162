#---------------------------------------------------------------------------
# tspc17.tcl -- TSPC17-V1 and TSPC17-V2 positive-edge D flip-flops
# (Ranasinghe & Gerez, Fig. 3(a)/(b)) for the 0.5 V island: nfet_01v8_lvt and
# pfet_01v8 only.  Two topologies, yafl::tspc17v1 and yafl::tspc17v2, built
# from the same three blocks (n row below, p row above, gate pads in the
# channel on rows L/U, met1 on rows RN/RL/RU/RP):
#   A  master input : V2  n  SN|M9 CLK (L=2)|GND|M5 D|SN~SN|M4 LKP|SP
#                     V1  n  GND|M5 D (L=0.5)|SN~SN|M4 LKP|SP   then  SN|M9 LKP (L=2)|LN
#                         p  SP|M2 CLK|P1(~P1)|M1 D|VPWR      VPWR|M3 LKP|SP
#   B  master eval  :     n  GND|M10 CLK|LN|M8 SP|LKP
#                         p  VPWR|M6 SP|LKP~LKP|M7 CLK|VPWR   (LKP strap n<->p)
#   C  slave+output :     n  GND|M13 CLK|QN    QB|M12 LKP|QN|M15 Q|GND|M17 QB|Q...
#                         p  VPWR|M11 LKP|QB(~QB)|M14 Q|VPWR|M16 QB|Q|M16 QB|...
# Long nets: CLK on RL, LKP on RU, SP on RP (+ an li jumper into row L).
# Sizes: one table per (version, drive), see yafl::tspc17_sizes below.
#---------------------------------------------------------------------------

#---------------------------------------------------------------------------
# Size table.  Every device's W and L (um) comes from one dict per (version,
# drive), keyed as in the hand CDL:  M1 {w l} ... M17 {w l}, plus finger
# counts f11 f16 f17 (M11, M16, M17 are drawn as that many equal fingers of
# W/f each; W is the CDL total).  To resize a cell, edit its entry below
# (the CDL must say the same W/L, LVS checks it).  A generator call may also
# pass `sizes {M9 {0.42 1.0} ...}` to override entries of the table (used for
# scratch size studies under build/; committed cells use the table).
#
# Today's sizes, derived by simulating the hand CDL: X2/X4 drive 2x/4x the X1
# load (2 fF) within 20% of X1's clk-to-Q at 0.5 V tt; the longer M12/M13 are
# stronger (lvt L=0.25 vs 0.15).  X4: a bigger M11+M13 or M8/M10 loads LKP/SP
# more than it gains, so only M11 and the output grow.  V1: M5 long and M7
# wide -- while D=1 is captured, LKP->M8->LN->M9->SN->M5 is a path M7
# (precharge) and M5 must win against (slow pfets at ss).
#---------------------------------------------------------------------------
proc yafl::tspc17_sizes {ver drive} {
    set s [dict create \
        M1  {0.84 0.15}   M2  {0.84 0.15}   M3  {0.42 0.15}   M4  {0.42 0.15} \
        M5  {0.42 0.15}   M6  {0.42 0.15}   M7  {0.42 0.15}   M8  {0.55 0.5}  \
        M9  {0.42 2.0}    M10 {0.55 0.5}    M11 {0.42 0.15}   M12 {0.42 0.15} \
        M13 {0.42 0.15}   M14 {0.42 0.5}    M15 {0.42 0.15}   M16 {0.84 0.15} \
        M17 {0.42 0.15}   f8 1  f11 1  f16 2  f17 1]
    if {$ver eq "v1"} { dict set s M5 {0.42 0.5} ; dict set s M7 {0.84 0.15} }
    switch -- $drive {
        1 { }
        2 { dict set s M11 {0.63 0.15} ; dict set s M12 {0.42 0.25} ; dict set s M13 {0.55 0.25}
            dict set s M16 {1.26 0.15} ; dict set s M17 {0.84 0.15} ; dict set s f16 3 ; dict set s f17 2 }
        4 { dict set s M11 {0.84 0.15} ; dict set s M12 {0.42 0.25} ; dict set s M13 {0.55 0.25}
            dict set s M16 {1.68 0.15} ; dict set s M17 {1.26 0.15} ; dict set s f16 4 ; dict set s f17 3 }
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
        if {$k ni {f8 f11 f16 f17} && ![regexp {^M([1-9]|1[0-7])$} $k]} { error "tspc17: unknown size key $k" }
    }
    for {set i 1} {$i <= 17} {incr i} {
        if {![dict exists $s M$i]} { error "tspc17: size table lacks M$i" }
        lassign [dict get $s M$i] w l
        set f [expr {$i in {8 11 16 17} ? [dict get $s f$i] : 1}]
        set wf [g5 [expr {$w / double($f)}]]
        if {abs($wf * $f - $w) > 1e-6} { error "tspc17: M$i W=$w does not split into $f fingers on the 5 nm grid" }
        if {$wf < 0.42 - 1e-9 || $l < 0.15 - 1e-9} { error "tspc17: M$i finger $wf/$l below 0.42/0.15" }
        dict set s M$i [list $wf $l]
    }
    # M8 as two fingers LN|M8|LKP|M8_2|LN (an nfet wider than the n row allows)
    if {[dict get $s f8] ni {1 2}} { error "tspc17: f8 must be 1 or 2" }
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
proc yafl::tspc17_master {ver x0 p s} {
    for {set i 1} {$i <= 10} {incr i} { lassign [tspc17_wl $p $i] w$i l$i }
    set n nfet_01v8_lvt ; set pf pfet_01v8
    set yl [r pad_lo] ; set yu [r pad_hi] ; set ph [band_h]
    set out [dict create]
    if {$ver eq "v2"} {
        chain $x0 [list M9$s $n $w9 $l9  M5$s $n $w5 $l5]
        # M4 one diffusion-bridge further (SN~SN) so that M3 above it clears M1's wide diffusion
        chain [g5 [expr {max([dev M5$s x] + 1.0 + ($l3 - $l4)/2.0, [dev M5$s x] + ($l4 + $l5)/2.0 + 0.63)}]] [list M4$s $n $w4 $l4]
        diff_bridge M5$s M4$s
        chain [g5 [expr {[dev M5$s x] - 0.44}]] [list M2$s $pf $w2 $l2  M1$s $pf $w1 $l1]
        link M2$s M9$s
        to_rail M9$s [dev M9$s cr]
        # CLK pad over M9's gate (M2 shares that poly): inside a long gate, else
        # hanging left of a short one; poly 0.21 and li 0.17 clear of the D pad
        set xclk [expr {max([dev M9$s x] - 0.40, [dev M9$s gx0] + 0.15 - 0.165)}]
        set xclk [g5 [expr {min($xclk, min([dev M5$s x] - 0.135, [dev M5$s gx0]) - 0.21 - 0.165)}]]
        if {$xclk + 0.165 < [dev M9$s gx0] + 0.15 - 1e-9} { error "tspc17: no room for the CLK pad on M9" }
        paint_rect poly [expr {$xclk-0.165}] [lindex [poly_y M9$s] 1] [expr {$xclk+0.165}] $yl
        # SN on RN: M9's far contact and the M5/M4 pair
        via [dev M9$s cl] [r m1_rn] ; via [dev M5$s cr] [r m1_rn]
        m1h m1_rn [dev M9$s cl] [dev M5$s cr]
    } else {
        # V1: M5 long (it must beat M9 feeding SN from LN at the fs corner)
        chain $x0 [list M5$s $n $w5 $l5]
        # M4 clears M5 by a contact pair (SN~SN) and lets M3 above it clear M1
        # (and the bridged SN contacts stay 0.34 apart)
        chain [g5 [expr {max([dev M5$s gx1] + 0.705, [dev M5$s x] + 1.0 + ($l3 - $l4)/2.0, \
                              [dev M5$s x] + ($l4 + $l5)/2.0 + 0.63)}]] [list M4$s $n $w4 $l4]
        diff_bridge M5$s M4$s
        # M1 over M5, M2 one bridged contact pair to the left (room for two row-L pads)
        set xm1 [dev M5$s x]
        fet M1$s $pf $w1 $l1 $xm1
        fet M2$s $pf $w2 $l2 [g5 [expr {$xm1 - 0.78}]]
        diff_bridge M2$s M1$s
        to_rail M5$s [dev M5$s cl]
        # M9: long LKP-gated device from SN to LN, between block A and B
        fet M9$s $n $w9 $l9 [after M4$s $l9]
        # CLK pad on M2's own stripe
        set xclk [dev M2$s x]
        gate_stripe M2$s [expr {$yl-$ph}] [lindex [poly_y M2$s] 0]
        # SN on RN: the M5/M4 pair and M9's left contact
        via [dev M5$s cr] [r m1_rn] ; via [dev M9$s cl] [r m1_rn]
        m1h m1_rn [dev M5$s cr] [dev M9$s cl]
    }
    pad $xclk pad_lo
    dict set out xclk $xclk
    # M3 right-aligned on M4 (their SP contacts line up for the strap)
    fet M3$s $pf $w3 $l3 [g5 [expr {[dev M4$s gx1] - $l3/2.0}]]
    link M1$s M5$s ; link M3$s M4$s
    to_rail M1$s [dev M1$s cr] ; to_rail M3$s [dev M3$s cl]
    # D pad on the M1/M5 stripe; narrow poly clears M2's stripe.  A long M5
    # gets its full width up to the pad (no poly notch under it).
    pad [dev M5$s x] pad_lo 0 v h
    if {[dev M5$s l] > 0.15} {
        paint_rect poly [dev M5$s gx0] [lindex [poly_y M5$s] 1] [dev M5$s gx1] $yl
    }
    dict set out xd [dev M5$s x]
    # LKP pad for M3/M4 in the upper row, leaning left of the SP strap
    set xlkp [g5 [expr {[dev M4$s x] - 0.20}]]
    paint_rect poly $xlkp [expr {$yu-$ph}] [dev M4$s gx1] [expr {$yu+$ph}]
    pad $xlkp pad_hi
    dict set out xlkp $xlkp
    # CLK leaves its pin pad on row RU and drops back to row RL past the D pad,
    # so that no met1 covers D's li pad (the router needs a via spot on it)
    set xjog [g5 [expr {[dev M5$s x] + 0.165 + 0.145}]]
    if {$xjog + 0.115 + 0.14 > $xlkp - 0.145 + 1e-9} {
        error "tspc17: no room for the CLK jog between the D and LKP pads"
    }
    dict set out xjog $xjog
    if {$ver eq "v1"} {
        # M9's gate is LKP too: a row-L poly bar from M4's stripe onto M9's gate
        poly_bar [dev M4$s gx0] [expr {[dev M9$s gx0] + 0.30}] pad_lo
        # a long M4 gets its full width up to the bar (no notch)
        paint_rect poly [dev M4$s gx0] [lindex [poly_y M4$s] 1] [dev M4$s gx1] $yl
        paint_rect poly [dev M9$s gx0] [lindex [poly_y M9$s] 1] [expr {[dev M9$s gx0] + 0.30}] $yl
    }
    # SP strap: M4 right contact up to M3 right contact
    li_v [dev M4$s cr] [dev M4$s dy1] [dev M3$s dy0]
    if {$s eq ""} { node_label SP [dev M4$s cr] 1.0 }

    # ---- block B: master evaluation
    set first [expr {$ver eq "v2" ? "M4$s" : "M9$s"}]
    # M10; M8 one contact pitch on, or further so that the SP jumper fits
    # between the CLK pad and M6's VPWR contact (M8 and M6 share their right
    # gate edge, so that the LKP contacts line up)
    set a [after $first $l10]
    set x8 [g5 [expr {max($a + $l10/2.0 + [r sd_ext] + $l8/2.0, $a + 0.875 + $l6 - $l8/2.0)}]]
    # off the shared contact, the two LN contacts must be 0.34 apart (bridged)
    if {$x8 > $a + $l10/2.0 + [r sd_ext] + $l8/2.0 + 1e-9} {
        set x8 [g5 [expr {max($x8, $a + $l10/2.0 + [r sd_ext] + 0.34 + $l8/2.0)}]]
    }
    fet M10$s $n $w10 $l10 $a
    fet M8$s $n $w8 $l8 $x8
    if {[dev M8$s cl] != [dev M10$s cr]} { diff_bridge M10$s M8$s }
    set f8 [dict get $p S f8]
    set m8last M8$s
    if {$f8 == 2} {
        # second finger shares the LKP contact; its LN contact joins on RN
        chain [g5 [expr {[dev M8$s gx1] + [r sd_ext] + $l8/2.0}]] [list M8_2$s $n $w8 $l8]
        set m8last M8_2$s
    }
    set x6 [g5 [expr {[dev M8$s gx1] - $l6/2.0}]]
    # M7's CLK stripe comes down to row L: 0.21 clear of a second M8 finger's gate
    set x7min [expr {$f8 == 2 ? [dev $m8last gx1] + 0.21 + $l7/2.0 : 0}]
    if {$w7 == $w6 && $x6 + $l6/2.0 + [r sd_ext] + $l7/2.0 >= $x7min - 1e-9} {
        chain $x6 [list M6$s $pf $w6 $l6  M7$s $pf $w7 $l7]
    } else {
        fet M6$s $pf $w6 $l6 $x6
        # a wider precharge device gets its own LKP contact (bridged), so that
        # M6's poly end cap stays clear of the wide diffusion
        fet M7$s $pf $w7 $l7 [g5 [expr {max([dev M6$s gx1] + [r sd_ext] + 0.34 + $l7/2.0, $x7min)}]]
        diff_bridge M6$s M7$s
    }
    link M6$s M8$s
    to_rail M10$s [dev M10$s cl] ; to_rail M6$s [dev M6$s cl] ; to_rail M7$s [dev M7$s cr]
    if {$ver eq "v1"} {
        # LN on RN: M9's right contact to the M10/M8 pair
        via [dev M9$s cr] [r m1_rn] ; via [dev M10$s cr] [r m1_rn]
        m1h m1_rn [dev M9$s cr] [dev M10$s cr]
    }
    if {$f8 == 2} {
        via [dev M10$s cr] [r m1_rn] ; via [dev M8_2$s cr] [r m1_rn]
        m1h m1_rn [dev M10$s cr] [dev M8_2$s cr]
        # the second finger's gate: its stripe and a row-L bar from the SP pad
        gate_stripe M8_2$s [lindex [poly_y M8_2$s] 1] [expr {$yl+$ph}]
        poly_bar [dev M8$s gx0] [dev M8_2$s gx1] pad_lo
    }
    # CLK pad on M10's wide gate
    set xclk2 [g5 [expr {[dev M10$s x] - 0.09}]]
    paint_rect poly [expr {$xclk2-0.165}] [lindex [poly_y M10$s] 1] [expr {$xclk2+0.165}] $yl
    pad $xclk2 pad_lo
    # SP pad on M8/M6, li 0.17 left of the LKP strap; fed by the SP jumper in li
    set xsp [g5 [expr {[dev M8$s gx1] + 0.06 - 0.17 - 0.165}]]
    if {$xsp - 0.165 < max($xclk2 + 0.165, [dev M10$s gx1]) + 0.21 - 1e-9} { error "tspc17: no room for the SP pad" }
    paint_rect poly [expr {$xsp-0.165}] [lindex [poly_y M8$s] 1] [dev M6$s gx1] $yl
    pad $xsp pad_lo 0
    # LKP strap: M8 right contact up to the M6/M7 shared contact, mcon on row RU
    li_v [dev M8$s cr] [dev M8$s dy1] [dev M6$s dy0]
    if {$s eq ""} { node_label LKP [dev M8$s cr] 1.0 }
    via [dev M8$s cr] [r m1_ru]
    # SP jumper: from the SP row (RP) down into row L, then to the SP pad
    set xj [g5 [expr {[dev M10$s x] + 0.39}]]
    li_v $xj [expr {$yl - 0.085}] [expr {[r m1_rp] + 0.165}]
    li_h $yl [expr {$xj - 0.085}] [expr {$xsp + 0.165}]
    # SP on RP: M2's left contact, the SP strap, the jumper
    via [dev M2$s cl] [r m1_rp] ; via [dev M4$s cr] [r m1_rp] ; via $xj [r m1_rp]
    m1h m1_rp [dev M2$s cl] $xj
    dict set out xclk2 $xclk2 ; dict set out xsp $xsp ; dict set out xj $xj
    dict set out m7 M7$s ; dict set out m8 $m8last
    return $out
}

#---------------------------------------------------------------------------
# Block C: slave latch and output stage for a drive.  m7/m8 = block B devices
# the slave joins (CLK bar to M7; spacing from M8).
#---------------------------------------------------------------------------
proc yafl::tspc17_slave {p m7 m8} {
    for {set i 11} {$i <= 17} {incr i} { lassign [tspc17_wl $p $i] w$i l$i }
    set S [dict get $p S]
    set n11 [dict get $S f11] ; set f16 [dict get $S f16] ; set f17 [dict get $S f17]
    set n nfet_01v8_lvt ; set pf pfet_01v8
    set yl [r pad_lo] ; set yu [r pad_hi] ; set ph [band_h]
    set out [dict create]

    # M13 alone; its stripe meets M7's in a row-L CLK bar
    fet M13 $n $w13 $l13 [after $m8 $l13]
    to_rail M13 [dev M13 cl]
    # M14 placed so that: its left (QB) contact starts after M13 ... (n side)
    # and the LKP pad fits 0.21 beyond the CLK bar; then everything hangs off M14.
    set sd [r sd_ext]
    # n chain QB|M12|QN|M15|GND|M17..., with M15's gate right-aligned in M14's
    set d15 [expr {$l14/2.0 - $l15/2.0}]                 ;# M15 centre - M14 centre
    set d12 [expr {$d15 - $l15/2.0 - $sd - $l12/2.0}]    ;# M12 centre - M14 centre
    set dqbn [expr {$d12 - $l12/2.0 - 0.145}]            ;# n QB contact - M14 centre
    set dqbp [expr {-$l14/2.0 - 0.145}]                  ;# p QB contact (M14 left)
    # p chain left of M14: M11 fingers, bridged to M14 when their W differs
    set bridge [expr {$w11 != $w14}]
    set dm11 [expr {$dqbp - ($bridge ? 0.34 : 0.0) - 0.145 - $l11/2.0}]  ;# last M11 - M14
    set dleft_p [expr {$dm11 - ($n11 - 1) * ($l11 + $sd) - $l11/2.0 - $sd}]
    # QB n->p: one li strap through the channel when the two QB contacts nearly
    # line up and M14's gate is long enough to keep the Q pad clear of it;
    # otherwise ("met1 QB") the n stub rises to row RL and the p contact drops
    # to it in met1, so no QB li crosses the upper pad row.
    set qbm1 [expr {abs($dqbn - $dqbp) > 0.2 || $l14 < 0.36}]
    # LKP pad: li clears the QB strap by 0.17 (and its RL landing the QB one
    # by 0.14), poly clears the CLK bar by 0.21
    if {$qbm1} {
        set dlkp [expr {$dqbn - 0.085 - 0.17 - 0.175}]
    } else {
        set dstrap0 [expr {min($dqbn, $dqbp) - 0.085}]
        set dlkp [expr {$dstrap0 - 0.17 - 0.165}]
    }
    if {$n11 > 1} { set dlkp [expr {$dm11 - ($l11 + $sd) / 2.0}] }
    # CLK pad between the M7 and M13 stripes; the bar ends past both
    set xclk3 [g5 [expr {([dev $m7 x] + [dev M13 x]) / 2.0}]]
    set clkbar_end [expr {max([dev M13 gx1], [dev $m7 gx1], $xclk3 + 0.165)}]
    set c [expr {$clkbar_end + 0.21 + 0.165 - $dlkp}]
    # the n chain must clear M13's diffusion, the p chain block B's
    set c [expr {max($c, [dev M13 dx1] + [r diff_space] + 0.145 - $dqbn)}]
    set c [expr {max($c, [dev $m7 dx1] + [r diff_space] - $dleft_p)}]
    set c [g5 $c]
    # n chain
    set spec [list M12 $n $w12 $l12  M15 $n $w15 $l15]
    for {set i 1} {$i <= $f17} {incr i} { lappend spec M17_$i $n $w17 $l17 }
    chain [g5 [expr {$c + $d12}]] $spec
    # p chain: M11 fingers (start so that the last one ends on QB), then M14, M16 fingers
    set x [g5 [expr {$c + $dm11 - ($n11 - 1) * ($l11 + $sd)}]]
    set pspec {}
    for {set i 1} {$i <= $n11} {incr i} { lappend pspec M11_$i $pf $w11 $l11 }
    chain $x $pspec
    set spec [list M14 $pf $w14 $l14]
    for {set i 1} {$i <= $f16} {incr i} { lappend spec M16_$i $pf $w16 $l16 }
    chain $c $spec
    if {$bridge} { diff_bridge M11_$n11 M14 }
    link M14 M15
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
    # M11 fingers: contacts alternate so that the last right contact is QB
    for {set i $n11} {$i >= 1} {incr i -1} {
        if {($n11 - $i) % 2 == 0} { set vp [dev M11_$i cl] } else { set vp [dev M11_$i cr] }
        if {($n11 - $i) % 2 == 0} { to_rail M11_$i $vp }
    }

    # ---- poly: CLK bar M7-M13, LKP bar M11s-M12, QB bar over the output fingers
    gate_stripe $m7 [expr {$yl-$ph}] [lindex [poly_y $m7] 0]
    gate_stripe M13 [lindex [poly_y M13] 1] [expr {$yl+$ph}]
    poly_bar [expr {min([dev $m7 gx0], [dev M13 gx0])}] [expr {max([dev $m7 gx1], [dev M13 gx1])}] pad_lo
    pad $xclk3 pad_lo
    for {set i 1} {$i <= $n11} {incr i} { gate_stripe M11_$i [expr {$yl-$ph}] [lindex [poly_y M11_$i] 0] }
    gate_stripe M12 [lindex [poly_y M12] 1] [expr {$yl+$ph}]
    set xlkp2 [g5 [expr {$c + $dlkp}]]
    poly_bar [expr {min($xlkp2 - 0.165, [dev M11_1 gx0])}] [dev M12 gx1] pad_lo
    pad $xlkp2 pad_lo 1 h h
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

    # ---- li: QB strap, Q straps, Q bar to the Q pad
    set yn1 [dev M17_1 dy1] ; set yp0 [dev M16_1 dy0]
    set qbn [dev M12 cl] ; set qbp [dev M14 cl]
    # one solid strap from M12's QB contact to M14's (and the stubs' full height):
    # no same-net notches between strap and stubs
    if {$qbm1} {
        li_v $qbn [dev M12 dy1] [expr {$yl + 0.085}]
        via $qbn [r m1_rl] ; via $qbp [r m1_rp]
        m1v $qbp m1_rl m1_rp
    } else {
        li_rect [expr {min($qbn, $qbp) - 0.085}] [expr {[r ndiff_y0] + $w12}] \
                [expr {max($qbn, $qbp) + 0.085}] [expr {[r pdiff_y1] + 0.02}]
    }
    if {$bridge} {
        # the M11 side of the bridged QB pair joins the strap in the p band
        li_rect [expr {[dev M11_$n11 cr] - 0.085}] [expr {[r pdiff_y1] - $w11 - 0.02}] \
                [expr {max($qbn, $qbp)}] [expr {[r pdiff_y1] + 0.02}]
    }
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
    # extra M11 QB contacts (two fingers) join on RP
    if {$n11 > 1} {
        set xs [list [dev M11_1 cl] [dev M11_$n11 cr]]
        foreach x $xs { via $x [r m1_rp] }
        m1h m1_rp [lindex $xs 0] [lindex $xs end]
    }

    # ---- met1: QN on RN, QB on RL
    via [dev M13 cr] [r m1_rn] ; via [dev M12 cr] [r m1_rn]
    m1h m1_rn [dev M13 cr] [dev M12 cr]
    set xqbs [expr {$qbm1 ? $qbn : [g5 [expr {($qbn + $qbp) / 2.0}]]}]
    if {!$qbm1} { via $xqbs [r m1_rl] }
    m1h m1_rl $xqbs $xqb
    dict set out xclk3 $xclk3 ; dict set out xlkp2 $xlkp2 ; dict set out xq1 $xq1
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
        set m [tspc17_master $ver [g5 $x0] $p ""]
        set sl [tspc17_slave $p [dict get $m m7] [dict get $m m8]]
        if {$pass eq "measure"} {
            # leftmost: diffusion + margin, and pfet gates 0.56 from the corner hvtp
            set hg [expr {[r hvtp_corner] + [r hvtp_gate]}]
            set left [expr {min([dev M9 dx0], [dev M5 dx0]) - $margin}]
            set left [expr {min($left, [dev M2 dx0] - $margin, [dev M2 gx0] - $hg)}]
            set right [expr {max([dict get $sl right], [dev M16_[dict get $p S f16] gx1] + $hg)}]
            set w [expr {$right - $left}]
            set nsites [expr {int(ceil($w / [r site] - 1e-9))}]
            set slack [expr {$nsites * [r site] - $w}]
            set shift [g5 [expr {$x0 - $left + $slack / 2.0}]]
        }
    }
    # ---- long nets: CLK on RL (jogging over D on RU), LKP on RU
    m1v [dict get $m xclk] m1_rl m1_ru
    m1h m1_ru [dict get $m xclk] [dict get $m xjog]
    m1v [dict get $m xjog] m1_rl m1_ru
    m1h m1_rl [dict get $m xjog] [dict get $sl xclk3]
    m1h m1_ru [dict get $m xlkp] [dict get $sl xlkp2]
    m1v [dict get $sl xlkp2] m1_rl m1_ru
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
