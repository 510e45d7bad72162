#---------------------------------------------------------------------------
# xor.tcl -- 0.5 V XOR2 / XNOR2, fully static complementary CMOS (10 devices).
#   polarity xor  (yafl__xor2_N):  X = A ^ B    = a21oi(A, B, N0), N0 = NOR2(A, B)
#                                      X = !((A & B) | !(A | B))
#   polarity xnor (yafl__xnor2_N): Y = !(A ^ B) = o21ai(A, B, ND0), ND0 = NAND2(A, B)
#                                      Y = !((A | B) & !(A & B))
# Why this topology: no transmission gates or pass transistors.  At 0.5 V a
# pass device loses a threshold on one level (an nfet passing 1, a pfet
# passing 0) and the lvt nfet / pfet_01v8 strengths spread far apart over
# corners (reverse short-channel effect, subthreshold pfet), so a pass-gate
# XOR would not give full levels at every corner.  Every node here is driven
# by a complementary pull-up / pull-down pair: rail-to-rail at every corner.
# The kit's xor2_1 / xnor2_1 use the same 10-device structure.
#
# Device rows (g = gate, ~ = diffusion bridge, | = break):
#  xor:  gates  N0 | B A A B      (the second-stage gate alone, then the
#                                  a21oi stack sharing VPWR/GND with the NOR)
#   n  GND|N0|X ~ X|B|mA|A|GND|A|N0|B|GND
#   p  P|N0|X   |  VPWR|B|P|A|VPWR|A|m|B|N0
#  xnor: the same with n and p swapped:
#   p  VPWR|ND0|Y ~ Y|B|mA|A|VPWR|A|ND0|B|VPWR
#   n  N|ND0|Y    |  GND|B|N|A|GND|A|m|B|ND0
# The two A gates are neighbours: one pad on the poly joining them (the A
# pin).  The second-stage output leaves the first gate's right contact in
# li straight through the pad row (its neighbours' pads sit 0.17 / 0.6
# away) and carries the output pin in the pad row.  B's two pads join in
# met1 (xor: along rn; xnor: along rq).  The NOR/NAND output runs back to
# the first gate's pad along rq (xor) / rp (xnor): its p (xor) or n (xnor)
# end contact is a chain end, the middle contact is carried through the pad
# row in li to a via.
# 8 sites (kit twin xor2_1 / xnor2_1: 7): the second stage cannot share a diffusion end with
# the NOR/NAND (its p side is P|N0|X against VPWR and N0 ends), so one
# diffusion break (+0.56 um) is needed; with the hvtp corner margins (0.56
# each side) five gates and one break need 3.61 um.
# Procedures shared with gen/aoi.tcl: aoi_col, aoi_m1h, aoi_pin, aoi_track, ap.
#---------------------------------------------------------------------------

namespace eval yafl {
    dict set xor strap_y0 0.89   ;# bottom of a p strap carried down through the pad
                                 ;# row: li-to-li 0.17 above the n straps (0.72)
    variable xor
}
proc yafl::xp {key} { variable xor; return [dict get $xor $key] }

proc yafl::xor_defaults {} {
    return [dict create drive 1 polarity xor]
}
proc yafl::xor_check {p} {
    foreach k {drive polarity} {
        if {![dict exists $p $k]} { error "xor: parameter $k missing" }
    }
    if {[dict get $p polarity] ni {xor xnor}} {
        error "xor: polarity [dict get $p polarity] is not xor or xnor"
    }
    if {[dict get $p drive] != 1} {
        error "xor: drive [dict get $p drive] not drawn (drive 1 only)"
    }
    return $p
}

proc yafl::xor_draw {name p} {
    set pol [dict get $p polarity]
    set n nfet_01v8_lvt ; set pf pfet_01v8
    set wn [gp wn] ; set wp [gp wp] ; set l [gp l] ; set h [expr {[r li_w] / 2.0}]
    set g0 [gates_g0]
    # first gate alone, then B A A B one diffusion spacing further
    set gm [g5 [expr {$g0 + $l / 2.0 + [r sd_ext] + [r diff_space] + [r sd_ext] + $l / 2.0}]]
    set pitch [expr {$l + [r sd_ext]}]
    template_begin $name [gates_nsites [expr {$gm + 3 * $pitch}]]
    chain $g0 [list NG $n $wn $l]
    chain $g0 [list PG $pf $wp $l]
    chain $gm [list NB2 $n $wn $l  NA2 $n $wn $l  NA1 $n $wn $l  NB1 $n $wn $l]
    chain $gm [list PB2 $pf $wp $l  PA2 $pf $wp $l  PA1 $pf $wp $l  PB1 $pf $wp $l]
    foreach d {G B2 A2 A1 B1} { link N$d P$d }
    if {abs($gm - [after NG $l]) > 1e-6} { error "xor: main chain misplaced" }
    set c0 [dev NG cl] ; set c1 [dev NG cr]
    set c2 [dev NB2 cl] ; set c3 [dev NB2 cr] ; set c4 [dev NA2 cr] ; set c5 [dev NA1 cr] ; set c6 [dev NB1 cr]
    set rn [r m1_rn] ; set rp [r m1_rp] ; set rq [ap m1_rq] ; set rl [r pad_lo]
    if {$pol eq "xor"} {
        # n: GND|N0|X ~ X|B|mA|A|GND|A|N0|B|GND   p: P|N0|X  VPWR|B|P|A|VPWR|A|m|B|N0
        set s N ; set q P ; set out X ; set g N0 ; set mid m
        diff_bridge NG NB2
    } else {
        # p: VPWR|ND0|Y ~ Y|B|mA|A|VPWR|A|ND0|B|VPWR   n: N|ND0|Y  GND|B|N|A|GND|A|m|B|ND0
        set s P ; set q N ; set out Y ; set g ND0 ; set mid m
        diff_bridge PG PB2
    }
    # rails. s = the row of the second stage's series stack (bridged), q = the other
    to_rail ${s}G $c0 ; to_rail ${s}A2 $c4 ; to_rail ${s}B1 $c6
    to_rail ${q}B2 $c2 ; to_rail ${q}A2 $c4
    # output strap: c1 from n to p (both rows carry the output there)
    li_v $c1 [dev NG dy1] [dev PG dy0]
    # pads: first gate left of it (mcon: its net arrives in met1), B2 on its
    # stripe (mcon), the A pair on one pad at c4 (the A pin), B1 right of it (mcon).
    # The A pad gets an mcon and a met1 landing as well: in met1 it sits in a pocket
    # closed by B and the NOR output, so a router reaches it only through a via1 from
    # met2 onto met1 of the pin itself (li1 alone gave no access point, DRT-0073).
    set xg [gates_padx $c0] ; pad $xg pad_lo 1
    set xb2 [dev NB2 x] ; pad $xb2 pad_lo 1 v v
    pad $c4 pad_lo [expr {$pol eq "xor"}]
    if {$pol eq "xor"} {
        # the lone landing (0.29 x 0.23) is below met1's minimum area: square it
        set hm [expr {sqrt([r m1_area]) / 2.0 + 0.0025}]
        paint_rect metal1 [g5 [expr {$c4 - $hm}]] [g5 [expr {$rl - $hm}]] [g5 [expr {$c4 + $hm}]] [g5 [expr {$rl + $hm}]]
    }
    pad $c6 pad_lo 1
    if {$pol eq "xor"} {
        # P: p contacts c0 and c3 on rp
        via $c0 $rp ; via $c3 $rp ; aoi_m1h $rp $c0 $c3
        # N0: n c5 (middle) carried up through the pad row to a via; p c6 on
        # rq; rq back to a column down to the first gate's pad
        set ytop [ap strap_y1]
        li_v $c5 [dev NA1 dy1] $ytop
        set yv [expr {$ytop - [r licon] / 2.0 - [r li_enc2]}]
        via $c5 $yv
        aoi_col [expr {$c5 - [ap land]}] [expr {$c5 + [ap land]}] $yv $rq
        via $c6 $rq
        aoi_m1h $rq $xg $c6
        aoi_col [expr {$xg - [ap land]}] [expr {$xg + [ap land]}] $rl $rq
        # B: B2 pad down to rn, along rn, up to the B1 pad
        aoi_col [expr {$xb2 - [ap land]}] [expr {$xb2 + [ap land]}] $rn $rl
        aoi_m1h $rn [expr {$xb2 - [ap land]}] [expr {$c6 + [ap land]}]
        aoi_col [expr {$c6 - [ap land_s]}] [expr {$c6 + [ap land_s]}] $rn $rl
    } else {
        # N: n contacts c0 and c3 on rn
        via $c0 $rn ; via $c3 $rn ; aoi_m1h $rn $c0 $c3
        # ND0: p c5 (middle) carried down through the pad row to a via, met1
        # down to rn and along it to n c6; p c5 on rp, rp back to a column
        # down to the first gate's pad
        set ybot [xp strap_y0]
        li_v $c5 $ybot [dev PA1 dy0]
        set yv [expr {$ybot + [r licon] / 2.0 + [r li_enc2]}]
        via $c5 $yv
        aoi_col [expr {$c5 - [ap land]}] [expr {$c5 + [ap land]}] $rn $yv
        via $c6 $rn ; aoi_m1h $rn [expr {$c5 - [ap land]}] $c6
        via $c5 $rp
        aoi_m1h $rp $xg $c5
        aoi_col [expr {$xg - [ap land]}] [expr {$xg + [ap land]}] $rl $rp
        # B: B2 pad up to rq, along rq, down to the B1 pad
        aoi_col [expr {$xb2 - [ap land]}] [expr {$xb2 + [ap land]}] $rl $rq
        aoi_m1h $rq [expr {$xb2 - [ap land]}] [expr {$c6 + [ap land]}]
        aoi_col [expr {$c6 - [ap land_s]}] [expr {$c6 + [ap land_s]}] $rl $rq
    }
    flatten_as ${name}__draw $name
    template_finish $name
    power_ports
    variable cellw
    # A pin on the shared pad: the track left of it (right of it nears the c5 strap)
    set pa [gates_padli $c4]
    set ta [aoi_track [expr {$xb2 + $h + [r li_w] + $h}]]
    if {$ta > [lindex $pa 1]} { error "xor: no A track" }
    aoi_pin A {*}$pa $ta 1 input
    # B pin on the B2 pad (its own met1 joins the B1 pad)
    aoi_pin B [expr {$xb2 - $h}] [expr {$xb2 + $h}] [aoi_track [expr {$xb2 - $h}]] 6 input
    # output pin: the c1 strap widened right in the pad row to a track
    set to [aoi_track $c1]
    set yl [r li_track_y0]
    while {$yl < $rl - 1e-9} { set yl [expr {$yl + [r li_pitch_y]}] }   ;# track row in the pad row
    li_rect [expr {$c1 - $h}] [expr {$yl - $h}] [expr {$to + $h}] [expr {$yl + $h}]
    pin $out [expr {$c1 - $h}] [expr {$yl - $h}] [expr {$to + $h}] [expr {$yl + $h}] 9 output
    # internal nodes
    set sy [expr {$s eq "N" ? $rn : $rp}]
    node_label mA $c3 $sy
    node_label $mid $c5 [expr {$s eq "N" ? $rp : $rn}]
    m1_label $q [expr {($c0 + $c1) / 2.0}] [expr {$q eq "P" ? $rp : $rn}]
    m1_label $g [expr {($c1 + $c2) / 2.0}] [expr {$pol eq "xor" ? $rq : $rp}]
}
