#---------------------------------------------------------------------------
# iso.tcl -- 0.5 V isolation clamps (kit pin style A, SLEEP active high, X),
# powered from the row's VPWR; `clamp` selects the value held while SLEEP=1.
#
# clamp 1 (yafl__isohi_N): X = A | SLEEP = INV(NOR2(A, SLEEP))
#   n  GND|A|NO|S|GND          NOR pull-down, parallel
#   p  VPWR|A|m|S|NO           NOR pull-up, series (S next to NO)
#   then the output inverter (`drive` fingers) on its own diffusion.
#   SLEEP=1: the S nfet holds NO at 0 and the S pfet is off in series with
#   the A pfet, so A anywhere in 0..1.8 V opens no path VPWR->GND.
#   NO is routed in met1 (n contact, p contact, output-stage pad); no met1
#   crosses the pad row over the A and SLEEP pins (router access).
#
# clamp 0 (yafl__isolo_N): X = A & !SLEEP = INV(NAND2(A, SB)), SB = !SLEEP
#   n  SB|S|GND|SB'|m|A|NO     SLEEP inverter and NAND pull-down (series,
#   p  SB|S|VPWR|SB'|NO|A|VPWR  SB next to GND) share the rail contacts
#   then the output inverter.  SLEEP=1: SB=0, its pfet holds NO at VPWR and
#   its nfet is off in series with the A nfet: no path for any A.
#   SLEEP's pad is left of its gate, SB's on its gate stripe (narrow poly),
#   A's right of its gate.  SB and NO are routed in met1, never over a pin.
#
# Every gate input of A is a gate only (no diffusion on A): A may sit at
# 1.8 V (thin-oxide 1.8 V devices) while VPWR is 0.5 V.
#---------------------------------------------------------------------------

proc yafl::iso_defaults {} {
    return [dict create drive 1 clamp 0]
}
proc yafl::iso_check {p} {
    if {[dict get $p drive] ni {1 2 4}} { error "iso: drive [dict get $p drive] not in 1 2 4" }
    if {[dict get $p clamp] ni {0 1}} { error "iso: clamp [dict get $p clamp] is not 0 or 1" }
    return $p
}

proc yafl::iso_draw {name p} {
    if {[dict get $p clamp]} { iso_hi $name [dict get $p drive] } \
    else                     { iso_lo $name [dict get $p drive] }
}

proc yafl::iso_hi {name nf} {
    set n nfet_01v8_lvt ; set pf pfet_01v8
    set wn [gp wn] ; set wp [gp wp] ; set l [gp l]
    set g0 [gates_g0]   ;# A gate
    set gx [g5 [expr {$g0 + 0.44 + $l + 2 * [r sd_ext] + [r diff_space]}]]
    template_begin $name [gates_nsites [expr {$gx + ($nf - 1) * 0.44}]]
    chain $g0 [list NA $n $wn $l  NS $n $wn $l]
    chain $g0 [list PA $pf $wp $l  PS $pf $wp $l]
    link NA PA ; link NS PS
    set c0 [dev NA cl] ; set c1 [dev NA cr] ; set c2 [dev NS cr]
    to_rail NA $c0 ; to_rail NS $c2 ; to_rail PA $c0
    # A pad left of the A gate, SLEEP pad right of the SLEEP gate (no mcon: li pins)
    set xa [gates_padx $c0]
    pad $xa pad_lo 0
    pad $c2 pad_lo 0
    set st [gates_stage X $nf $gx 1]
    if {abs($gx - [after NS $l]) > 1e-6} { error "iso_hi: output stage misplaced" }
    # NO in met1: n contact c1 (RN), p contact c2 (RP), joined by a column at the
    # output-stage pad (RL); the pad rows over the A and SLEEP pins stay free of
    # met1, so a router can land an mcon on them
    set xp [dict get $st pad]
    via $c1 [r m1_rn] ; via $c2 [r m1_rp]
    m1h m1_rn $c1 $xp ; m1v $xp m1_rn m1_rp ; m1h m1_rp $c2 $xp
    flatten_as ${name}__draw $name
    template_finish $name
    power_ports
    set yl [r pad_lo] ; set h [expr {[r li_w] / 2.0}]
    gates_in_pin A $xa [lindex [gates_padli $xa] 1] 1
    # SLEEP pin: its pad li, free to reach left to 0.17 past A's pad li
    lassign [gates_pin_span {*}[gates_padli $c2] [expr {[lindex [gates_padli $xa] 1] + [r li_w]}] \
                 [lindex [gates_padli $c2] 1]] a b
    li_h $yl $a $b
    pin SLEEP $a [expr {$yl-$h}] $b [expr {$yl+$h}] 6 input
    set pad2 [dict get $st pad]
    gates_out_pin X $st [expr {[lindex [gates_padli $pad2] 1] + [r li_w]}] 7
    m1_label NO $xp [expr {([r m1_rl] + [r m1_rp]) / 2.0}]
}

proc yafl::iso_lo {name nf} {
    set n nfet_01v8_lvt ; set pf pfet_01v8
    set wn [gp wn] ; set wp [gp wp] ; set l [gp l]
    set g0 [gates_g0]   ;# SLEEP gate
    set gx [g5 [expr {$g0 + 0.88 + $l + 2 * [r sd_ext] + [r diff_space]}]]
    template_begin $name [gates_nsites [expr {$gx + ($nf - 1) * 0.44}]]
    chain $g0 [list NS $n $wn $l  NB $n $wn $l  NA $n $wn $l]
    chain $g0 [list PS $pf $wp $l  PB $pf $wp $l  PA $pf $wp $l]
    link NS PS ; link NB PB ; link NA PA
    set c0 [dev NS cl] ; set c1 [dev NS cr] ; set c2 [dev NB cr] ; set c3 [dev NA cr]
    to_rail NS $c1 ; to_rail PS $c1 ; to_rail PA $c3
    # SLEEP pad left of its gate (over c0: SB runs there in met1 only), SB pad
    # on its stripe (narrow poly clears both neighbours), A pad right of A
    set xs [gates_padx $c0]
    pad $xs pad_lo 0
    set gb [dev NB x]
    pad $gb pad_lo 1 v v
    pad $c3 pad_lo 0
    set st [gates_stage X $nf $gx 1]
    if {abs($gx - [after NA $l]) > 1e-6} { error "iso_lo: output stage misplaced" }
    set xp [dict get $st pad]
    # SB in met1: n and p contacts at c0 (RN, RP) joined by a column over c1,
    # then along RL to the SB pad.  The column keeps off c0, where the SLEEP
    # pin lies: a router must be able to land an mcon there.
    set xsb [dev NS cr]
    via $c0 [r m1_rn] ; via $c0 [r m1_rp]
    m1h m1_rn $c0 $xsb ; m1h m1_rp $c0 $xsb ; m1v $xsb m1_rn m1_rp
    m1h m1_rl $xsb $gb
    # NO in met1: n contact c3 (RN), p contact c2 (RP), output-stage pad (RL)
    via $c3 [r m1_rn] ; via $c2 [r m1_rp]
    m1h m1_rn $c3 $xp ; m1v $xp m1_rn m1_rp ; m1h m1_rp $c2 $xp
    flatten_as ${name}__draw $name
    template_finish $name
    power_ports
    set yl [r pad_lo] ; set h [expr {[r li_w] / 2.0}]
    # SLEEP pin: its pad li, reaching left to the edge margin
    lassign [gates_pin_span {*}[gates_padli $xs] [gp edge] \
                 [expr {$gb - [r li_w] / 2.0 - [r li_w]}]] a b
    li_h $yl $a $b
    pin SLEEP $a [expr {$yl-$h}] $b [expr {$yl+$h}] 6 input
    # A pin: its pad li, free to reach left to 0.17 past the SB pad li
    lassign [gates_pin_span {*}[gates_padli $c3] [expr {$gb + [r li_w] / 2.0 + [r li_w]}] \
                 [lindex [gates_padli $c3] 1]] a b
    li_h $yl $a $b
    pin A $a [expr {$yl-$h}] $b [expr {$yl+$h}] 1 input
    gates_out_pin X $st [expr {[lindex [gates_padli $xp] 1] + [r li_w]}] 7
    m1_label SB $xsb [expr {([r m1_rl] + [r m1_rp]) / 2.0}]
    m1_label NO $xp [expr {([r m1_rl] + [r m1_rp]) / 2.0}]
}
