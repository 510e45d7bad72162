# damage_plant.tcl -- write a damaged copy of a built cell for the damage
# harness (checks/damage.sh).  Magic batch script:
#
#   DP_MAGDIR=dir DP_CELL=cell DP_OUT=dir DP_FAULT="KIND ARGS" \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/damage_plant.tcl
#
# DP_FAULT:
#   gate_contact SEED PINS  remove the only contact of a node: a poly contact whose
#                           poly island has no other contact, on the net of one of
#                           the input PINS (a Tcl list); chosen with SEED, or with
#                           SEED = first: the first by net name, then x, then y
#   inner_cut SEED PORTS    cut every licon/mcon of one internal net (no port label
#                           of PORTS on it), reached from a poly contact; chosen with
#                           SEED, or SEED = first: the leftmost, then lowest contact
#   vddl_rail               the VDDL met2 pin carried onto the VPWR rail, with via1
#                           down to the rail (the mission's planted fault)
# Writes DP_OUT/CELL.mag and DP_OUT/CELL.gds (same cell name).  Prints
# "damage: ..." saying what was done.  Magic's exit code means nothing: we
# exit 1 on any error (and 3 when the cell offers no place for the fault).
# Sourced with ::plant_lib set (checks/damage_all.tcl: many cells in one Magic
# session), it only defines dp_plant MAGDIR CELL OUT FAULT; the caller's `die`
# then raises an error (code 3 in its -errorcode) instead of exiting.

locking disable
proc die {msg {code 1}} {
    puts stderr "damage_plant.tcl: ERROR: $msg"
    if {[info exists ::tmp]} { file delete -force $::tmp }
    exit $code
}
# contact -> the layers it joins (the cut leaves both, unconnected)
array set residue {
    polycont {poly locali}   ndiffc {ndiff locali}        pdiffc {pdiff locali}
    psubdiffcont {psubdiff locali}  nsubdiffcont {nsubdiff locali}  viali {locali metal1}
}
# poly-plane types that carry a gate net: poly, its contact and the gate tiles
proc polyish {t} { return [regexp {^(poly|polycont|[np]mos.*|sc[np]mos.*|[np]fet.*)$} $t] }

# Tiles of the current selection as {type x1 y1 x2 y2} (saved .mag is in internal units)
proc sel_tiles {} {
    select save $::tmp/sel
    set f [open $::tmp/sel.mag] ; set txt [read $f] ; close $f
    file delete $::tmp/sel.mag
    set out {} ; set layer ""
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend out [list $layer $a $b $c $d]
        }
    }
    return $out
}
proc touch {a b} {
    lassign $a - ax1 ay1 ax2 ay2 ; lassign $b - bx1 by1 bx2 by2
    if {$ax1 > $bx2 || $bx1 > $ax2 || $ay1 > $by2 || $by1 > $ay2} { return 0 }
    # corner-only contact does not connect
    if {($ax1 == $bx2 || $bx1 == $ax2) && ($ay1 == $by2 || $by1 == $ay2)} { return 0 }
    return 1
}
# Deterministic shuffle from an integer seed (LCG), so a seed names one choice.
proc shuffle {lst seed} {
    set s [expr {$seed % 2147483647}] ; if {$s <= 0} { incr s 2147483646 }
    set out {}
    while {[llength $lst]} {
        set s [expr {($s * 48271) % 2147483647}]
        set i [expr {$s % [llength $lst]}]
        lappend out [lindex $lst $i]
        set lst [lreplace $lst $i $i]
    }
    return $out
}
# the candidate to damage: `first` = a fixed rule (sorted order, no draw), else a seeded shuffle
proc bypos {a b} {
    foreach i {1 2} { set d [expr {[lindex $a $i] - [lindex $b $i]}] ; if {$d} { return $d } }
    return 0
}
proc bynet {a b} {
    set d [string compare [lindex $a 1] [lindex $b 1]]
    if {$d} { return $d }
    return [bypos [lindex $a 0] [lindex $b 0]]
}
proc pick {cands seed cmp} {
    if {$seed eq "first"} { return [lindex [lsort -command $cmp $cands] 0] }
    return [lindex [shuffle $cands $seed] 0]
}
proc net_labels {rect} {
    if {[info exists ::env(DP_DEBUG)]} { puts "net_labels $rect" }
    lassign $rect - x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    select clear ; select net polycont   ;# start on the contact, not whatever lies under the corner
    set labs {}
    foreach l [lindex [what -list] 1] { lappend labs [lindex $l 0] }
    if {[info exists ::env(DP_DEBUG)]} { puts "  -> $labs [box values]" }
    return [lsort -unique $labs]
}
# cut every contact of the net selected from rect; returns the count
proc cut_net {rect} {
    lassign $rect - x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    select clear ; select net polycont   ;# start on the contact, not whatever lies under the corner
    set tiles [sel_tiles]
    select clear
    set n 0
    foreach t $tiles {
        lassign $t layer a b c d
        if {![info exists ::residue($layer)]} continue
        box values $a $b $c $d ; erase $layer
        foreach r $::residue($layer) { paint $r }
        incr n
    }
    return $n
}

# dp_plant MAGDIR CELL OUT FAULT: the damaged copy OUT/CELL.{mag,gds} (errors through die)
proc dp_plant {magdir cell out fault} {
    if {![file exists $magdir/$cell.mag]} { die "$magdir/$cell.mag not found" }
    if {$out eq $magdir} { die "DP_OUT must differ from DP_MAGDIR (never damage the clean cell)" }
    snap internal ; units internal
    addpath $magdir
    load $cell
    if {[property FIXED_BBOX] eq ""} { die "$cell has no FIXED_BBOX" }
    set tmp $out/.tmp[pid]
    set ::tmp $tmp
    file mkdir $tmp
    lassign [property FIXED_BBOX] bx1 by1 bx2 by2
    # every tile of the cell
    box values [expr {$bx1-200}] [expr {$by1-200}] [expr {$bx2+200}] [expr {$by2+200}]
    select clear ; select area
    set all [sel_tiles]
    select clear
    set pcs {}
    foreach t $all { if {[lindex $t 0] eq "polycont"} { lappend pcs $t } }
    switch -- [lindex $fault 0] {
        gate_contact {
            lassign $fault - seed pins
            # poly islands: union of touching poly-plane tiles
            set poly {}
            foreach t $all { if {[polyish [lindex $t 0]]} { lappend poly $t } }
            set n [llength $poly]
            for {set i 0} {$i < $n} {incr i} { set p($i) $i }
            proc find {i} { upvar p p ; while {$p($i) != $i} { set i $p($i) } ; return $i }
            for {set i 0} {$i < $n} {incr i} {
                for {set j [expr {$i+1}]} {$j < $n} {incr j} {
                    if {[touch [lindex $poly $i] [lindex $poly $j]]} { set p([find $i]) [find $j] }
                }
            }
            array set ncont {}
            for {set i 0} {$i < $n} {incr i} {
                if {[lindex $poly $i 0] eq "polycont"} { incr ncont([find $i]) }
            }
            set cands {}
            for {set i 0} {$i < $n} {incr i} {
                if {[lindex $poly $i 0] ne "polycont" || $ncont([find $i]) != 1} continue
                set labs [net_labels [lindex $poly $i]]
                set hit {}
                foreach l $labs { if {$l in $pins} { lappend hit $l } }
                if {[llength $hit]} { lappend cands [list [lindex $poly $i] $hit] }
            }
            puts "damage: [llength $cands] candidate(s): poly contacts alone on their poly island, on input nets $pins"
            foreach cd $cands { puts "damage:   candidate [lindex $cd 1] at [expr {[lindex $cd 0 1]/200.0}],[expr {[lindex $cd 0 2]/200.0}]" }
            if {![llength $cands]} { die "no single-contact gate node on $pins" 3 }
            lassign [pick $cands $seed bynet] rect net
            lassign $rect layer a b c d
            box values $a $b $c $d ; erase polycont ; paint poly ; paint locali
            puts "damage: removed the only contact of a gate node of $net: polycont at [expr {$a/200.0}],[expr {$b/200.0}] um"
        }
        inner_cut {
            lassign $fault - seed ports
            set cands {}
            foreach t $pcs {
                set onport 0
                foreach l [net_labels $t] { if {$l in $ports} { set onport 1 } }
                if {!$onport} { lappend cands $t }
            }
            puts "damage: [llength $cands] poly contact(s) on internal nets (no port of $ports)"
            if {![llength $cands]} { die "no internal net reached from a poly contact" 3 }
            set t [pick $cands $seed bypos]
            set n [cut_net $t]
            puts "damage: cut $n contact(s) of the internal net through the poly contact at [expr {[lindex $t 1]/200.0}],[expr {[lindex $t 2]/200.0}] um"
        }
        vddl_rail {
            # the VDDL met2 pin carried onto the VPWR rail: met2 over the rail band
            # with via1 down to the rail's met1, joined to the VDDL pin by a met2
            # bar (labels are left alone: Magic moves or clips neighbouring labels)
            box values 0 0 0 0
            if {[catch {findlabel VDDL}] || [box values] eq "0 0 0 0"} { die "no VDDL label in $cell" 3 }
            lassign [box values] lx1 ly1 lx2 ly2
            set yb [expr {$by2 - 48}] ; set yt [expr {$by2 + 48}]
            set w [expr {min($lx2 - $lx1, 92)}]
            box values $lx1 $yb [expr {$lx1 + $w}] $yt ; paint metal2
            box values $lx1 $ly1 [expr {$lx1 + $w}] $yt ; paint metal2
            box values [expr {$lx1 + 20}] [expr {$by2 - 26}] [expr {$lx1 + 72}] [expr {$by2 + 26}] ; paint m2contact
            puts "damage: VDDL met2 pin carried onto the VPWR rail at x [expr {$lx1/200.0}] um (met2 + via1 onto the rail)"
        }
        default { die "unknown DP_FAULT '$fault'" }
    }
    set here [pwd] ; cd $tmp
    select top cell
    save $cell
    gds write $cell.gds
    cd $here
    foreach f {mag gds} {
        if {![file exists $tmp/$cell.$f] || ![file size $tmp/$cell.$f]} { die "$cell.$f not written" }
        file rename -force $tmp/$cell.$f $out/$cell.$f
    }
    file delete -force $tmp
    unset ::tmp
    puts "damage: wrote $out/$cell.mag (DP_FAULT=$fault)"
}
if {[info exists ::plant_lib]} return

foreach v {DP_MAGDIR DP_CELL DP_OUT DP_FAULT} {
    if {![info exists ::env($v)] || [string trim $::env($v)] eq ""} { die "env $v not set" }
}
if {[catch {
    dp_plant [file normalize $::env(DP_MAGDIR)] $::env(DP_CELL) [file normalize $::env(DP_OUT)] $::env(DP_FAULT)
} e]} { die $e }
exit 0
