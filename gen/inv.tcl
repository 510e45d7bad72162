#---------------------------------------------------------------------------
# inv.tcl -- 0.5 V clock inverter yafl__clkinv_N (A -> Y), and the helpers the
# simple-gate family shares (gen/buf.tcl, gen/iso.tcl): an inverter stage of
# F fingers, pin spans on the li track grid, met1 node labels.
#
# Devices: nfet_01v8_lvt 0.42/0.15 and pfet_01v8 0.84/0.15 per finger.  At
# 0.5 V tt these carry about the same current (47 nA and 43 nA at |Vgs| =
# |Vds| = 0.5 V, sky130 tt models): Wp/Wn = 2 balances rise and fall.
# (lvt nfets are weakest at L=0.15; pfets are strongest there.)
#
# Inverter stage (gates_stage), F fingers sharing diffusion, contacts c0..cF:
#   n  GND|g|Y|g|GND|g|Y ...     even contacts go to the rails (li),
#   p  VPWR|g|Y|g|VPWR|g|Y ...   odd contacts are Y straps (li, n up to p).
# The gates are joined by a poly bar in the lower pad row, the input pad sits
# left of the first gate (over c0, which has no li in the channel), and an li
# bar in the same row joins the Y straps (li over the poly bar, no contact).
#---------------------------------------------------------------------------

namespace eval yafl {
    dict set gates wn     0.42   ;# lvt nfet per finger (minimum lvt W)
    dict set gates wp     0.84   ;# pfet per finger: Wp/Wn = 2 balances tplh/tphl at 0.5 V tt
    dict set gates l      0.15
    dict set gates g0min  0.635  ;# first pfet gate centre: hvtp corner 0.38 + hvtp.4 0.18 + L/2
    dict set gates edge   0.145  ;# li pins stay this far inside the cell edge
    dict set gates pad_slip 0.02 ;# an input pad may sit this far right of c0 (its li
                                 ;# then just clears the Y strap at c1 by li-to-li 0.17)
    variable gates
}
proc yafl::gp {key} { variable gates; return [dict get $gates $key] }

# Smallest number of sites whose width keeps a pfet gate centred at xlast
# (plus the hvtp margin) inside the cell.
proc yafl::gates_nsites {xlast} {
    set need [expr {$xlast + [gp g0min]}]
    return [expr {int(ceil($need / [r site] - 1e-9))}]
}

# li pin span: [x1,x2] grown to hold a full li track (t +- li_w/2) at some
# track point t, staying within [lmin, rmax].  Picks the track that adds the
# least li.  Returns {a b}.
proc yafl::gates_pin_span {x1 x2 lmin rmax} {
    set h [expr {[r li_w] / 2.0}] ; set best {}
    for {set t [r li_track_x0]} {$t < $rmax + 1} {set t [expr {$t + [r li_pitch_x]}]} {
        set t [g5 $t]
        set a [expr {min($x1, $t - $h)}] ; set b [expr {max($x2, $t + $h)}]
        if {$a < $lmin - 1e-9 || $b > $rmax + 1e-9} continue
        if {$best eq "" || $b - $a < [lindex $best 1] - [lindex $best 0]} { set best [list $a $b] }
    }
    if {$best eq ""} { error "gates_pin_span: no li track between $lmin and $rmax for $x1..$x2" }
    return $best
}

# Label on metal1 for an internal net routed in met1 only (plant_fault and
# extraction find nets by label); put it where the met1 lies alone.
proc yafl::m1_label {name x y} {
    set h [expr {[r licon] / 2.0}]
    box [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    magic::label $name FreeSans 40 0 0 0 c metal1
}

# Leftmost pad centre: poly licon at least npc_edge from the cell edge
# (template rule: our npc then stays 0.27 from kit npc reaching the kit edge).
proc yafl::gates_padmin {} {
    return [g5 [expr {[r npc_edge] + [r licon] / 2.0}]]
}
# First gate of a cell that starts with an input pad left of its first gate.
proc yafl::gates_g0 {} {
    return [g5 [expr {max([gp g0min], [gates_padmin] + 0.22 - [gp pad_slip])}]]
}
# Pad x for a pad left of a gate whose left contact is at c0.
proc yafl::gates_padx {c0} {
    set x [g5 [expr {max($c0, [gates_padmin])}]]
    if {$x > $c0 + [gp pad_slip] + 1e-9} { error "gates_padx: pad at $x too far right of c0=$c0" }
    return $x
}

# Inverter stage: F fingers, first gate centre g0, device names PFX{N,P}i.
# padmcon: mcon on the input pad (input arrives in met1).
# Returns a dict: c (contact x list), pad (pad x), ybar {x1 x2} (li bar of
# the outputs in the lower pad row, {} if F=1 gives only the strap), glast.
proc yafl::gates_stage {pfx nf g0 {padmcon 0}} {
    set n nfet_01v8_lvt ; set pf pfet_01v8
    set wn [gp wn] ; set wp [gp wp] ; set l [gp l]
    set sn {} ; set sp {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend sn ${pfx}N$i $n $wn $l
        lappend sp ${pfx}P$i $pf $wp $l
    }
    chain $g0 $sn ; chain $g0 $sp
    set c [list [dev ${pfx}N0 cl]]
    for {set i 0} {$i < $nf} {incr i} {
        link ${pfx}N$i ${pfx}P$i
        lappend c [dev ${pfx}N$i cr]
    }
    set yn1 [dev ${pfx}N0 dy1] ; set yp0 [dev ${pfx}P0 dy0]
    set last [expr {$nf - 1}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [lindex $c $j]
        if {$j % 2 == 0} {
            set d [expr {$j < $nf ? $j : $last}]
            to_rail ${pfx}N$d $x ; to_rail ${pfx}P$d $x
        } else {
            li_v $x $yn1 $yp0
        }
    }
    # gates joined in the lower pad row; input pad over c0
    if {$nf > 1} { poly_bar [dev ${pfx}N0 gx0] [dev ${pfx}N$last gx1] pad_lo }
    set xpad [gates_padx [lindex $c 0]]
    pad $xpad pad_lo $padmcon
    set h [expr {[r li_w] / 2.0}]
    set odd {}
    for {set j 1} {$j <= $nf} {incr j 2} { lappend odd [lindex $c $j] }
    set ybar [list [expr {[lindex $odd 0] - $h}] [expr {[lindex $odd end] + $h}]]
    if {[llength $odd] > 1} { li_h [r pad_lo] {*}$ybar }
    return [dict create c $c pad $xpad ybar $ybar glast [dev ${pfx}N$last x] \
                last ${pfx}N$last]
}

# li span of an input pad drawn by `pad ... h`: x +- (licon/2 + li_enc2)
proc yafl::gates_padli {x} {
    set h [expr {[r licon] / 2.0 + [r li_enc2]}]
    return [list [expr {$x - $h}] [expr {$x + $h}]]
}

# Output pin of a stage: li bar (or strap) in the lower pad row, widened to a
# track point; lmin = first x the pin may reach (0.17 from the li to its left).
proc yafl::gates_out_pin {name st lmin idx} {
    variable cellw
    set yl [r pad_lo] ; set h [expr {[r li_w] / 2.0}]
    lassign [gates_pin_span {*}[dict get $st ybar] $lmin [expr {$cellw - [gp edge]}]] a b
    li_h $yl $a $b
    pin $name $a [expr {$yl-$h}] $b [expr {$yl+$h}] $idx output
}
# Input pin on the stage's pad (li, lower pad row), reaching left to the edge margin
proc yafl::gates_in_pin {name x rmax idx} {
    set yl [r pad_lo] ; set h [expr {[r li_w] / 2.0}]
    lassign [gates_pin_span {*}[gates_padli $x] [gp edge] $rmax] a b
    li_h $yl $a $b
    pin $name $a [expr {$yl-$h}] $b [expr {$yl+$h}] $idx input
}

#---------------------------------------------------------------------------
# Clock inverter: one stage of `drive` fingers.
#---------------------------------------------------------------------------
proc yafl::inv_defaults {} {
    return [dict create drive 1]
}
proc yafl::inv_check {p} {
    if {[dict get $p drive] ni {1 2 4 8}} {
        error "inv: drive [dict get $p drive] not in 1 2 4 8"
    }
    return $p
}
proc yafl::inv_draw {name p} {
    set nf [dict get $p drive]
    set g0 [gates_g0]
    set nsites [gates_nsites [expr {$g0 + ($nf - 1) * 0.44}]]
    template_begin $name $nsites
    set st [gates_stage I $nf $g0]
    flatten_as ${name}__draw $name
    template_finish $name
    power_ports
    set pad [dict get $st pad]
    gates_in_pin A $pad [expr {[lindex [gates_padli $pad] 1]}] 1
    gates_out_pin Y $st [expr {[lindex [gates_padli $pad] 1] + [r li_w]}] 6
}
