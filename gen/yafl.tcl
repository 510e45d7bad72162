#---------------------------------------------------------------------------
# yafl.tcl -- the YAFL cell template and the drawing primitives every
# topology procedure uses.  Run inside Magic 8.3 with the sky130A tech.
#
# All numbers are microns.  Everything that fixes the cell outline (rails,
# wells, implant strips, pad rows, routing rows) lives in the `rules` dict
# below; topology procedures only choose x positions and nets.
#---------------------------------------------------------------------------

namespace eval yafl {
    # ---- sky130_fd_sc_hd template (read from the kit LEF/GDS, not copied)
    dict set rules site        0.46   ;# unithd site width
    dict set rules height      2.72   ;# row height
    dict set rules rail_m1_h   0.48   ;# met1 rail, centred on the cell edge
    dict set rules rail_li_h   0.17   ;# li1 rail, centred on the cell edge
    dict set rules mcon_x0     0.145  ;# first rail mcon left edge (one per site)
    dict set rules nwell_y0    1.305  ;# nwell bottom edge, as the kit
    dict set rules nwell_ext   0.19   ;# nwell overhang past the cell (x, top)
    dict set rules nsdm_y      {-0.19 1.015}   ;# full-width implant strips
    dict set rules psdm_y      {1.355 2.91}
    dict set rules lvtn_y      {-0.19 1.015}   ;# lvt nfets: strip = nsdm strip (overlaps the next
                                               ;# row like nsdm, so diagonal neighbours share an edge)
    # Kit cells carry hvtp from 1.25 up to the VPWR line.  A cell without it leaves
    # kit hvtp meeting at corners or 0.19 steps (hvtp.1/.2), so ours carry a strip
    # straddling the VPWR line (joins our flipped neighbours and kit rows above)
    # plus 0.38 squares below it at both ends (join kit cells beside).
    dict set rules hvtp_y      {2.53 2.91}
    dict set rules hvtp_corner 0.38
    dict set rules hvtp_gate   0.18   ;# our non-hvt pfet gates stay this far from it (hvtp.4)
    dict set rules hvtp_hd_y0  1.25   ;# 1.8 V cells: hvtp from here to the top, as the kit
    # ---- device rows (diffusion edges) and the gate-pad rows between them
    dict set rules ndiff_y0    0.28   ;# nfet diffusion bottom (li stub clears the li rail by 0.175)
    dict set rules pdiff_y1    2.35   ;# pfet diffusion top (hvtp strip - 0.18, hvtp.4)
    dict set rules ndiff_max   0.89   ;# nsdm strip top minus 0.125 enclosure
    dict set rules pdiff_min   1.93   ;# pfets reaching lower than this block the upper pad row
    dict set rules pad_lo      1.13   ;# lower gate-pad licon centre (>= 0.19 from 0.55 ndiff)
    dict set rules pad_hi      1.61   ;# upper gate-pad licon centre (licon.9: 0.235 from pdiff)
    # ---- met1 routing rows (centres); rows clear rails and each other by >= 0.14
    dict set rules m1_rn       0.495  ;# over nfet stubs (landing clears the rail by 0.14)
    dict set rules m1_rl       1.13   ;# over lower pads
    dict set rules m1_ru       1.61   ;# over upper pads
    dict set rules m1_rp       2.14   ;# over pfet stubs
    # ---- layout rules used by the drawing helpers (sky130 periphery rules)
    dict set rules licon       0.17   ;# licon / mcon size
    dict set rules poly_enc    0.05   ;# poly around a poly licon (licon.8)
    dict set rules poly_enc2   0.08   ;# ... in the other direction (licon.8a)
    dict set rules li_enc2     0.08   ;# li around licon/mcon, one direction (li.5)
    dict set rules m1_enc      0.03   ;# met1 around mcon (m1.4)
    dict set rules m1_enc2     0.06   ;# ... on two opposite sides (m1.5)
    dict set rules m1_area     0.083  ;# met1 minimum area (m1.6)
    dict set rules m1_w        0.14   ;# met1 minimum width
    dict set rules li_w        0.17   ;# li1 minimum width
    dict set rules poly_w      0.15   ;# poly minimum width (gate length)
    dict set rules diff_space  0.27   ;# diff to diff (difftap.3)
    dict set rules sd_ext      0.29   ;# diffusion past the gate: 0.06 + licon + 0.06
    dict set rules endcap      0.13   ;# poly past diffusion (poly.8)
    dict set rules npc_edge    0.37   ;# poly licon to a cell side edge: npc (+0.1) stays 0.27
                                      ;# from kit npc, which reaches the kit cells' edges (npc.2)
    dict set rules li_track_x0 0.23   ;# li1 routing grid (pins must cover a point)
    dict set rules li_track_y0 0.17
    dict set rules li_pitch_x  0.46
    dict set rules li_pitch_y  0.34
    if {[dict get $rules pdiff_y1] > [lindex [dict get $rules hvtp_y] 0] - [dict get $rules hvtp_gate] + 1e-9} {
        error "yafl: pdiff_y1 within hvtp_gate of the hvtp strip"
    }
    variable rules
    variable devices {}   ;# name -> device dict, filled by yafl::fet
    variable cellw 0
}

proc yafl::r {key} { variable rules; return [dict get $rules $key] }

# microns -> Magic internal units (magscale 1 2: 5 nm grid); refuse off-grid.
proc yafl::iu {v} {
    set i [expr {round($v * 200.0)}]
    if {abs($i - $v * 200.0) > 1e-6} { error "yafl: $v um is off the 5 nm grid" }
    return $i
}
proc yafl::box {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    magic::box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
}
proc yafl::paint_rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2; magic::paint $layer
    # every li-met1 contact is remembered for the LEF (lef_add_mcon)
    if {$layer eq "viali"} { variable mcons; lappend mcons [list $x1 $y1 $x2 $y2] }
}
proc yafl::g5 {v} { return [expr {round($v * 200.0) / 200.0}] }

#---------------------------------------------------------------------------
# Template: rails, wells, pwell marker, cell properties.  Called once per cell.
#---------------------------------------------------------------------------
# Devices and wiring are drawn in NAME__draw (gencells are subcells there);
# yafl::flatten_as merges it into NAME before template_finish.
proc yafl::template_begin {name nsites {suffix __draw}} {
    variable cellw
    variable devices {}
    variable labels {}
    variable mcons {}   ;# a generator may draw a measuring pass first (tspc17)
    set cellw [g5 [expr {$nsites * [r site]}]]
    cellname create ${name}$suffix
    load ${name}$suffix
    magic::box values 0 0 0 0
    return $cellw
}

proc yafl::template_finish {name {profile lv}} {
    variable cellw
    set W $cellw ; set H [r height]
    set hm [expr {[r rail_m1_h] / 2.0}] ; set hl [expr {[r rail_li_h] / 2.0}]
    foreach yc [list 0 $H] {
        paint_rect metal1 0 [expr {$yc - $hm}] $W [expr {$yc + $hm}]
        paint_rect locali 0 [expr {$yc - $hl}] $W [expr {$yc + $hl}]
        # one rail mcon per site, as the kit places them
        for {set x [r mcon_x0]} {$x + [r licon] <= $W} {set x [expr {$x + [r site]}]} {
            paint_rect viali $x [expr {$yc - $hl}] [expr {$x + [r licon]}] [expr {$yc + $hl}]
        }
    }
    set e [r nwell_ext]
    # gencell pfets bring their own nwell around the poly end caps; the row's
    # nwell edge must stay at the template height, so trim below it
    box [expr {-$e}] -1 [expr {$W + $e}] [r nwell_y0] ; magic::erase nwell
    paint_rect nwell [expr {-$e}] [r nwell_y0] [expr {$W + $e}] [expr {$H + $e}]
    # pwell marker carries the VNB label (the substrate itself is p-type)
    paint_rect pwell 0.145 -0.085 0.315 0.085
    # properties: abutment box, LEF class/site/symmetry, implant strips
    set wi [iu $W] ; set hi [iu $H]
    property FIXED_BBOX 0 0 $wi $hi
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"
    property MASKHINTS_STDCELL 0 0 $wi $hi
    dict for {layer rects} [implant_strips $profile $W] {
        set v {}
        foreach rect $rects { foreach c $rect { lappend v [iu $c] } }
        if {[llength $v]} { property MASKHINTS_$layer {*}$v }
    }
}

# Full-width implant strips of a cell of width W, as {LAYER {{x1 y1 x2 y2}...}}.
#  lv : 0.5 V island cells -- lvt nfets (lvtn = nsdm strip) and non-hvt pfets
#       (hvtp strip straddling VPWR plus top corner squares, see rules)
#  hd : 1.8 V cells like the kit's -- hvtp from 1.25 to the top, no lvtn
# A topology with a mix passes its own dict instead of a profile name.
proc yafl::implant_strips {profile W} {
    if {[llength $profile] > 1} { return $profile }
    lassign [r nsdm_y] n0 n1 ; lassign [r psdm_y] p0 p1
    set d [dict create NSDM [list [list 0 $n0 $W $n1]] PSDM [list [list 0 $p0 $W $p1]]]
    switch -- $profile {
        lv {
            lassign [r lvtn_y] a b ; dict set d LVTN [list [list 0 $a $W $b]]
            lassign [r hvtp_y] a b ; set H [r height] ; set c [r hvtp_corner]
            dict set d HVTP [list [list 0 $a $W $b] [list 0 [expr {$H-$c}] $c $H] \
                                  [list [expr {$W-$c}] [expr {$H-$c}] $W $H]]
        }
        hd {
            dict set d HVTP [list [list 0 [r hvtp_hd_y0] $W [r height]]]
        }
        default { error "yafl: unknown implant profile '$profile' (lv, hd or a dict)" }
    }
    return $d
}

# Power labels/ports as the kit: VGND/VPWR on the met1 rails, VNB on pwell, VPB on nwell.
proc yafl::power_ports {} {
    variable cellw
    set W $cellw ; set H [r height] ; set hm [expr {[r rail_m1_h] / 2.0}]
    port_label VGND metal1 0 [expr {-$hm}] $W $hm 2 inout ground
    port_label VPWR metal1 0 [expr {$H - $hm}] $W [expr {$H + $hm}] 5 inout power
    port_label VNB pwell 0.145 -0.085 0.315 0.085 3 inout ground
    port_label VPB nwell 0.145 [expr {$H - 0.085}] 0.315 [expr {$H + 0.085}] 4 inout power
    foreach p {VGND VPWR} { port $p shape abutment }
}

proc yafl::port_label {name layer x1 y1 x2 y2 idx class use} {
    box $x1 $y1 $x2 $y2
    magic::label $name FreeSans 40 0 0 0 c $layer
    select area label
    port make $idx
    port $name class $class
    port $name use $use
    select clear
}

#---------------------------------------------------------------------------
# Devices.  yafl::fet places one gencell FET (no guard ring, no vias, no poly
# contacts) with its gate centred at x.  nfets sit on ndiff_y0, pfets hang
# from pdiff_y1.  It records where its gate and contacts are.
#---------------------------------------------------------------------------
proc yafl::fet {name type w l x} {
    variable devices
    set is_p [string match pfet* $type]
    if {$is_p && [r pdiff_y1] - $w < [r nwell_y0] + 0.18 - 1e-9} {
        error "yafl::fet $name: pfet W=$w leaves the nwell (enclosure 0.18); use fingers"
    }
    if {!$is_p && [r ndiff_y0] + $w > [r ndiff_max] + 1e-9} {
        error "yafl::fet $name: nfet W=$w crosses the nsdm strip; use fingers"
    }
    variable cellw
    set hg [expr {[r hvtp_corner] + [r hvtp_gate]}]
    if {$type eq "pfet_01v8" && ($x - $l/2.0 < $hg - 1e-9 || $x + $l/2.0 > $cellw - $hg + 1e-9)} {
        error "yafl::fet $name: pfet gate within [r hvtp_gate] um of the corner hvtp (hvtp.4)"
    }
    if {$type eq "nfet_01v8_lvt" && $w < 0.42} {
        error "yafl::fet $name: lvt W=$w < 0.42 um (diff/tap.2, no model bin)"
    }
    set sd [r sd_ext]
    set dx0 [expr {$x - $l / 2.0 - $sd}]          ;# diffusion left edge
    if {$is_p} {
        set dy0 [expr {[r pdiff_y1] - $w}]
        set llx [expr {$dx0 - 0.18}] ; set lly [expr {$dy0 - [r endcap] - 0.18}]  ;# bbox includes nwell
    } else {
        set dy0 [r ndiff_y0]
        set llx $dx0 ; set lly [expr {$dy0 - [r endcap]}]
    }
    box $llx $lly $llx $lly
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 wmin 0.42 \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    # gencell lands the instance with its bbox lower-left at the box: verify
    select cell $name
    lassign [magic::box values] bx by
    if {$bx != [iu $llx] || $by != [iu $lly]} {
        error "yafl::fet $name: placed at $bx,$by internal, expected [iu $llx],[iu $lly]"
    }
    select clear
    set c 0.145   ;# contact centre past the diffusion edge
    dict set devices $name [dict create type $type w $w l $l x $x p $is_p \
        gx0 [expr {$x - $l/2.0}] gx1 [expr {$x + $l/2.0}] \
        dx0 $dx0 dx1 [expr {$x + $l/2.0 + $sd}] dy0 $dy0 dy1 [expr {$dy0 + $w}] \
        cl [expr {$dx0 + $c}] cr [expr {$x + $l/2.0 + $sd - $c}]]
    return [dict get $devices $name]
}

proc yafl::dev {name key} { variable devices; return [dict get $devices $name $key] }

# Place a chain of devices that share diffusion: each next device's left
# contact lands on the previous one's right contact.  spec = {name type w l ...}
# Returns the x of the last gate.
proc yafl::chain {x0 spec} {
    set x $x0 ; set prevl ""
    foreach {name type w l} $spec {
        if {$prevl ne ""} { set x [expr {$x + $prevl / 2.0 + [r sd_ext] + $l / 2.0}] }
        fet $name $type $w $l [g5 $x]
        set prevl $l
    }
    return $x
}

# Gate x of the next chain start so that its diffusion clears `dev`'s by diff_space.
proc yafl::after {dev l} {
    return [g5 [expr {[dev $dev dx1] + [r diff_space] + [r sd_ext] + $l / 2.0}]]
}

#---------------------------------------------------------------------------
# Wiring primitives.
#---------------------------------------------------------------------------
# y range of the gate poly of a device (diffusion +- endcap)
proc yafl::poly_y {d} {
    return [list [expr {[dev $d dy0] - [r endcap]}] [expr {[dev $d dy1] + [r endcap]}]]
}

# Vertical poly stripe over a gate column from y1 to y2, gate length wide.
proc yafl::gate_stripe {d y1 y2} {
    paint_rect poly [dev $d gx0] $y1 [dev $d gx1] $y2
}

# Link an nfet gate to a pfet gate above it with a straight stripe; the
# narrower gate must lie within the wider one (same net by construction).
proc yafl::link {n p} {
    set x0 [expr {max([dev $n gx0], [dev $p gx0])}]
    set x1 [expr {min([dev $n gx1], [dev $p gx1])}]
    if {$x1 - $x0 < [r poly_w] - 1e-9} { error "yafl::link $n $p: gates do not overlap" }
    paint_rect poly $x0 [lindex [poly_y $n] 1] $x1 [lindex [poly_y $p] 0]
}

# Gate pad: licon centred at (x, row y) with poly and li around it.  The
# extra enclosure (licon.8a poly 0.08, li.5 li 0.08) goes along x ("h", a
# 0.33 wide pad that fits the row bands) or along y ("v", 0.27 wide, for pads
# squeezed between stripes).  Optional mcon stacked on the licon.
proc yafl::pad {x row {mcon 1} {poly h} {li h}} {
    set y [r $row] ; set h [expr {[r licon] / 2.0}]
    set e1 [r poly_enc] ; set e2 [r poly_enc2] ; set le [r li_enc2]
    if {$poly eq "h"} { set px [expr {$h+$e2}] ; set py [expr {$h+$e1}] } \
    else              { set px [expr {$h+$e1}] ; set py [expr {$h+$e2}] }
    paint_rect poly [expr {$x-$px}] [expr {$y-$py}] [expr {$x+$px}] [expr {$y+$py}]
    if {$li eq "h"} { set lx [expr {$h+$le}] ; set ly $h } else { set lx $h ; set ly [expr {$h+$le}] }
    paint_rect locali [expr {$x-$lx}] [expr {$y-$ly}] [expr {$x+$lx}] [expr {$y+$ly}]
    paint_rect polycont [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    if {$mcon} { via $x $y }
}
# half height of the poly band of a pad row (bars, stripes ending in a row)
proc yafl::band_h {} { return [expr {[r licon] / 2.0 + [r poly_enc]}] }

# Poly bar (horizontal) in a pad row band, joining gate stripes.
proc yafl::poly_bar {x1 x2 row} {
    set y [r $row] ; set hh [band_h]
    paint_rect poly $x1 [expr {$y-$hh}] $x2 [expr {$y+$hh}]
}

# mcon at (x,y) with its met1 landing (enclosure 0.06 along x, 0.03 along y).
proc yafl::via {x y} {
    set h [expr {[r licon] / 2.0}]
    paint_rect viali [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    set a [expr {$h + [r m1_enc2]}] ; set b [expr {$h + [r m1_enc]}]
    paint_rect metal1 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
}

# Horizontal met1 wire on a routing row from x1 to x2 (mcon landings included).
proc yafl::m1h {row x1 x2} {
    set y [r $row] ; set b [expr {[r licon] / 2.0 + [r m1_enc]}]
    paint_rect metal1 $x1 [expr {$y-$b}] $x2 [expr {$y+$b}]
}
# Vertical met1 wire at x between two rows.
proc yafl::m1v {x row1 row2} {
    set b [expr {[r licon] / 2.0 + [r m1_enc]}]
    paint_rect metal1 [expr {$x-$b}] [expr {[r $row1]-$b}] [expr {$x+$b}] [expr {[r $row2]+$b}]
}
# mcon on an S/D contact stub at its routing row (n -> m1_rn, p -> m1_rp)
proc yafl::sd_via {x d} {
    via $x [expr {[dev $d p] ? [r m1_rp] : [r m1_rn]}]
}
# li from a contact stub of device d at x to the rail (VGND for n, VPWR for p)
proc yafl::to_rail {d x} {
    set h [expr {[r li_w] / 2.0}]
    if {[dev $d p]} {
        paint_rect locali [expr {$x-$h}] [dev $d dy1] [expr {$x+$h}] [r height]
    } else {
        paint_rect locali [expr {$x-$h}] 0 [expr {$x+$h}] [dev $d dy0]
    }
}
# Vertical li strap covering x1..x2 (>= li width) between y1 and y2
proc yafl::li_rect {x1 y1 x2 y2} { paint_rect locali $x1 $y1 $x2 $y2 }
proc yafl::li_v {x y1 y2} {
    set h [expr {[r li_w] / 2.0}] ; paint_rect locali [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
}
proc yafl::li_h {y x1 x2} {
    set h [expr {[r li_w] / 2.0}] ; paint_rect locali $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
}
# Diffusion bridge between two devices whose facing contacts are the same net
proc yafl::diff_bridge {d1 d2} {
    set layer [expr {[dev $d1 p] ? "pdiff" : "ndiff"}]
    paint_rect $layer [dev $d1 dx1] [expr {max([dev $d1 dy0],[dev $d2 dy0])}] \
        [dev $d2 dx0] [expr {min([dev $d1 dy1],[dev $d2 dy1])}]
}

# Signal pin: label a li rectangle and make it a port.  A flop's CLK is LEF
# USE CLOCK, as the kit's dfxtp_1 (placers and CTS look for clock pins).
proc yafl::pin {name x1 y1 x2 y2 idx dir} {
    port_label $name locali $x1 $y1 $x2 $y2 $idx $dir [expr {$name eq "CLK" ? "clock" : "signal"}]
}
# Internal node label (SP, LKP...): a plain label on li so extraction names the net.
# Put it where only li lies (no nwell or poly below): Magic picks one layer at a point.
proc yafl::node_label {name x y} {
    set h [expr {[r licon] / 2.0}]
    box [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    magic::label $name FreeSans 40 0 0 0 c locali
}

# Flatten the generated cell into its final name (gencell subcells are merged).
proc yafl::flatten_as {tmp final} {
    load $tmp
    select top cell
    flatten $final
    load $final
    foreach c [cellname list children $tmp] { catch {cellname delete $c} }
    cellname delete $tmp
}

#---------------------------------------------------------------------------
# Build one cell: topology defaults, check, draw; then write mag, gds, lef.
# Called from a cell's generator call (cells/<cell>/<cell>.tcl).
#---------------------------------------------------------------------------
proc yafl::build {name topology params outdir} {
    variable mcons {}
    set p [dict merge [${topology}_defaults] $params]
    set p [${topology}_check $p]
    ${topology}_draw $name $p
    select top cell
    file mkdir $outdir
    set cwd [pwd] ; cd $outdir
    save $name
    gds write $name
    lef write $name
    cd $cwd
    lef_add_mcon $outdir $name
    puts "yafl: built $name ($topology [dict get $p drive]) [expr {[r height]}] x [dict get [cellinfo $name] w] um"
}
# LEF: the cell's li-met1 contacts as OBS on the cut layer mcon (the kit's LEF lists
# its mcons too).  Magic's `lef write` leaves cuts out, and a router that sees only
# a pin's li1 and met1 then drops its own mcon beside the cell's (mcon.2, 0.19 um
# spacing: one 0.055 um away in an aon_ctrl layout).  checks/pinaccess.sh
# compares the count with the GDS.
proc yafl::lef_add_mcon {outdir name} {
    variable mcons
    if {![llength $mcons]} { return }
    set path [file join $outdir $name.lef]
    set f [open $path] ; set text [read $f] ; close $f
    set cut "      LAYER mcon ;\n"
    foreach m [lsort -unique $mcons] {
        append cut [format "        RECT %.3f %.3f %.3f %.3f ;\n" {*}$m]
    }
    # into the OBS block if Magic wrote one, else a new one before END <name>
    if {[regexp -indices {\n  OBS\n.*?(\n  END\n)} $text -> e]} {
        set at [expr {[lindex $e 0] + 1}]
        set text "[string range $text 0 [expr {$at - 1}]]$cut[string range $text $at end]"
    } elseif {[regexp -indices "\nEND $name\n" $text e]} {
        set at [expr {[lindex $e 0] + 1}]
        set text "[string range $text 0 [expr {$at - 1}]]  OBS\n$cut  END\n[string range $text $at end]"
    } else {
        error "lef_add_mcon: no END $name in $path"
    }
    set f [open $path.tmp w] ; puts -nonewline $f $text ; close $f
    file rename -force $path.tmp $path
}
proc yafl::cellinfo {name} {
    variable cellw
    return [dict create w $cellw sites [expr {round($cellw / [r site])}]]
}
