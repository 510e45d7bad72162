#---------------------------------------------------------------------------
# tspc17v2.tcl -- TSPC17-V2 positive-edge D flip-flop (Ranasinghe & Gerez,
# Fig. 3(b)), 0.5 V island: nfet_01v8_lvt + pfet_01v8 only.
#
# Floor plan, left to right (n row below, p row above, gate pads in the
# channel on two rows L/U, met1 on rows RN/RM/RL/RU/RP):
#   A  master input : n  SN|M9 CLK (L=2)|GND|M5 D|SN~SN|M4 LKP|SP
#                     p  SP|M2 CLK|P1|M1 D|VPWR      VPWR|M3 LKP|SP
#   B  master eval  : n  GND|M10 CLK|LN|M8 SP|LKP
#                     p  VPWR|M6 SP|LKP|M7 CLK|VPWR   (LKP strap n<->p)
#   C  slave+output : n  GND|M13 CLK|QN    QB|M12 LKP|QN|M15 Q|GND|M17 QB|Q
#                     p  VPWR|M11 LKP|QB|M14 Q|VPWR|M16 QB|Q|M16 QB|VPWR
# Long nets: CLK on RL, LKP on RU, SP on RP (+ li jumper into the L row).
# Drive scales the output inverter (M16/M17 fingers).
#---------------------------------------------------------------------------

proc yafl::tspc17v2_defaults {} {
    return [dict create drive 1 \
        wn 0.42 wp 0.42 wp_in 0.84 \
        w_eval 0.55 l_eval 0.5 \
        l_hold 2.0 l_keep 0.5]
}

proc yafl::tspc17v2_check {p} {
    if {[dict get $p drive] ni {1}} {
        error "tspc17v2: drive [dict get $p drive] not drawn yet (only 1)"
    }
    return $p
}

proc yafl::tspc17v2_draw {name p} {
    foreach k [dict keys $p] { set $k [dict get $p $k] }
    set n nfet_01v8_lvt ; set pf pfet_01v8
    set nsites 22
    template_begin $name $nsites
    set s 1.51   ;# x of the relative origin (M9 gate centre)

    # ---- block A: master input ------------------------------------------
    chain $s [list M9 $n $wn $l_hold  M5 $n $wn 0.15]
    # M4 one diffusion-bridge further (SN~SN) so that M3 above it clears M1's wide diffusion
    chain [g5 [expr {[dev M5 x] + 1.0}]] [list M4 $n $wn 0.15]
    diff_bridge M5 M4
    chain [g5 [expr {[dev M5 x] - 0.44}]] [list M2 $pf $wp_in 0.15  M1 $pf $wp_in 0.15]
    fet M3 $pf $wp 0.15 [dev M4 x]
    link M2 M9 ; link M1 M5 ; link M3 M4
    # ---- block B: master evaluation ---------------------------------------
    chain [after M4 $l_eval] [list M10 $n $w_eval $l_eval  M8 $n $w_eval $l_eval]
    # M6 sits at M8's right edge so that its right contact lines up with M8's LKP contact
    chain [g5 [expr {[dev M8 gx1] - 0.075}]] [list M6 $pf $wp 0.15  M7 $pf $wp 0.15]
    link M6 M8
    # ---- block C: slave and output ----------------------------------------
    fet M13 $n $wn 0.15 [after M8 0.15]
    set c [g5 [expr {[dev M13 x] + 1.94}]]        ;# M17 gate (keeps the LKP pad 0.21 from M13)
    chain [g5 [expr {$c - 0.88}]] [list M12 $n $wn 0.15  M15 $n $wn 0.15  M17 $n $wn 0.15]
    chain [g5 [expr {$c - 1.23}]] [list M11 $pf $wp 0.15  M14 $pf $wp $l_keep \
                                         M16a $pf $wp 0.15  M16b $pf $wp 0.15]
    link M14 M15 ; link M16a M17

    # ---- power: S/D contacts to the rails ---------------------------------
    foreach {d side} {M9 r M10 l M13 l M15 r} { to_rail $d [dev $d c$side] }
    foreach {d side} {M1 r M3 l M6 l M7 r M11 l M14 r M16b r} { to_rail $d [dev $d c$side] }

    # ---- gate pads and poly ----------------------------------------------
    set yl [r pad_lo] ; set yu [r pad_hi] ; set ph [band_h]
    # CLK pin pad over M9's long gate
    set xclk [g5 [expr {[dev M9 x] - 0.40}]]
    paint_rect poly [expr {$xclk-0.165}] [lindex [poly_y M9] 1] [expr {$xclk+0.165}] $yl
    pad $xclk pad_lo
    # D pad on the M1/M5 stripe (pin, local only); narrow poly clears M2's stripe
    pad [dev M5 x] pad_lo 0 v h
    # LKP pad for M3/M4 in the upper row, leaning left of the SP strap
    set xlkp1 [g5 [expr {[dev M4 x] - 0.20}]]
    paint_rect poly $xlkp1 [expr {$yu-$ph}] [dev M4 gx1] [expr {$yu+$ph}]
    pad $xlkp1 pad_hi
    # CLK pad on M10's wide gate
    set xclk2 [g5 [expr {[dev M10 x] - 0.09}]]
    paint_rect poly [expr {$xclk2-0.165}] [lindex [poly_y M10] 1] [expr {$xclk2+0.165}] $yl
    pad $xclk2 pad_lo
    # SP pad on M8/M6, left of the LKP strap; fed by the SP jumper in li
    set xsp [g5 [expr {[dev M8 x] - 0.025}]]
    paint_rect poly [expr {$xsp-0.165}] [lindex [poly_y M8] 1] [dev M6 gx1] $yl
    pad $xsp pad_lo 0
    # CLK bar joining M7 (p) and M13 (n), pad between them
    gate_stripe M7 [expr {$yl-$ph}] [lindex [poly_y M7] 0]
    gate_stripe M13 [lindex [poly_y M13] 1] [expr {$yl+$ph}]
    poly_bar [dev M7 gx0] [dev M13 gx1] pad_lo
    set xclk3 [g5 [expr {[dev M7 x] + 0.20}]]
    pad $xclk3 pad_lo
    # LKP bar joining M11 (p) and M12 (n); pad 0.21 from the CLK bar, li narrow
    # (v) to clear the QB strap
    gate_stripe M11 [expr {$yl-$ph}] [lindex [poly_y M11] 0]
    gate_stripe M12 [lindex [poly_y M12] 1] [expr {$yl+$ph}]
    set xlkp2 [g5 [expr {[dev M13 gx1] + 0.21 + 0.165}]]
    poly_bar [expr {$xlkp2-0.165}] [dev M12 gx1] pad_lo
    pad $xlkp2 pad_lo 1 h v
    # Q pad on M14's gate (upper row), 0.21 from M16a's stripe, joined to the Q strap by li
    set xq [g5 [expr {[dev M16a gx0] - 0.21 - 0.165}]]
    pad $xq pad_hi 0
    paint_rect poly [expr {$xq-0.165}] $yu [expr {$xq+0.165}] [lindex [poly_y M14] 0]
    # QB bar joining M16a/M17 and M16b, pad right of M16b
    gate_stripe M16b [expr {$yl-$ph}] [lindex [poly_y M16b] 0]
    set xqb [g5 [expr {[dev M16b x] + 0.20}]]
    poly_bar [dev M16a gx0] [expr {$xqb+0.165}] pad_lo
    pad $xqb pad_lo

    # ---- li straps and bars -----------------------------------------------
    set yn1 [expr {[r ndiff_y0] + $wn}]
    set yp0 [expr {[r pdiff_y1] - $wp}]
    # SP strap: M4 right contact up to M3 right contact
    li_v [dev M4 cr] $yn1 $yp0
    # LKP strap: M8 right contact up to M6/M7 shared contact
    li_v [dev M8 cr] [expr {[r ndiff_y0] + $w_eval}] $yp0
    # QB strap covers M12's left and M11/M14's shared contact
    li_rect [expr {[dev M12 cl] - 0.085}] $yn1 [expr {[dev M11 cr] + 0.085}] $yp0
    # Q strap and the upper-row li bar to the Q pad
    li_v [dev M17 cr] $yn1 $yp0
    li_h $yu [expr {$xq - 0.165}] [dev M17 cr]
    # Q pin widened in the n band to cover an li track point
    li_rect [dev M17 cr] [r ndiff_y0] [expr {[dev M17 cr] + 0.34}] $yn1
    # SP jumper: from the SP row (RP) down into the lower pad row, then to the SP pad
    set xj [g5 [expr {[dev M10 x] + 0.39}]]
    li_v $xj [expr {$yl - 0.085}] [expr {[r m1_rp] + 0.165}]
    li_h $yl [expr {$xj - 0.085}] [expr {$xsp + 0.165}]

    # ---- met1 -------------------------------------------------------------
    # SN and QN on RN
    via [dev M9 cl] [r m1_rn] ; via [dev M5 cr] [r m1_rn]
    m1h m1_rn [dev M9 cl] [dev M5 cr]
    via [dev M13 cr] [r m1_rn] ; via [dev M12 cr] [r m1_rn]
    m1h m1_rn [dev M13 cr] [dev M12 cr]
    # CLK on RL (the SP pad between has no mcon)
    m1h m1_rl $xclk $xclk3
    # LKP on RU: upper pad, strap, and down to the second LKP pad
    via [dev M8 cr] [r m1_ru]
    m1h m1_ru $xlkp1 $xlkp2
    m1v $xlkp2 m1_rl m1_ru
    # SP on RP: M2's left contact, the SP strap, the jumper
    via [dev M2 cl] [r m1_rp] ; via [dev M4 cr] [r m1_rp] ; via $xj [r m1_rp]
    m1h m1_rp [dev M2 cl] $xj
    # QB on RL: strap to the QB pad
    set xqbs [g5 [expr {([dev M12 cl] + [dev M11 cr]) / 2.0}]]
    via $xqbs [r m1_rl]
    m1h m1_rl $xqbs $xqb

    # ---- flatten, template, labels ----------------------------------------
    flatten_as ${name}__draw $name
    template_finish $name
    power_ports
    pin CLK [expr {$xclk-0.165}] [expr {$yl-0.085}] [expr {$xclk+0.165}] [expr {$yl+0.085}] 1 input
    pin D   [expr {[dev M5 x]-0.165}] [expr {$yl-0.085}] [expr {[dev M5 x]+0.165}] [expr {$yl+0.085}] 6 input
    pin Q   [expr {[dev M17 cr]-0.085}] $yn1 [expr {[dev M17 cr]+0.085}] $yp0 7 output
    node_label SP  [dev M4 cr] 1.0
    node_label LKP [dev M8 cr] 1.0
}
