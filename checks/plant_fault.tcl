# plant_fault.tcl -- write a deliberately damaged copy of a built cell, to prove
# that drc_magic / drc_klayout / lvs actually catch faults (Magic batch script).
#
#   PF_MAGDIR=dir PF_CELL=cell PF_OUT=build/... FAULT="spacing" \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/plant_fault.tcl
#
# FAULT is one of
#   spacing          met1 square 0.07 um above the VGND rail (m1.2 needs 0.14); the first
#                    free site, else below the VPWR rail, else the first free 0.01 um step
#   cut_contact NODE replace every licon/mcon on net NODE (found from its label)
#                    by its two layers without the cut: the net is opened
#   swap_pins A B    swap the texts of pin labels A and B (ports keep position)
# Output: PF_OUT/CELL.mag and PF_OUT/CELL.gds, same cell name as the clean one.
# Magic's exit code means nothing: we exit 1 on any error.
# Sourced with ::plant_lib set (checks/damage_all.tcl: many cells in one Magic
# session), it only defines pf_plant MAGDIR CELL OUT FAULT; the caller's `die`
# then raises an error instead of exiting.

# exit, not quit: quit always exits 0. Leaves no temp folder behind.
# several Magic runs read the same cells at once: no file locks
locking disable
proc die {msg} {
    puts stderr "plant_fault.tcl: ERROR: $msg"
    if {[info exists ::tmp]} { file delete -force $::tmp }
    exit 1
}

# Box (internal units) of pin label NAME; exactly one label of that text.
proc labelbox {name} {
    box values 0 0 0 0
    if {[catch {findlabel $name}] || [box values] eq "0 0 0 0"} { die "no label '$name' in $::cell" }
    return [box values]
}

# Replace a contact by the layers it joins, keeping geometry but not connection.
array set residue {
    polycont {poly locali}   ndiffc {ndiff locali}        pdiffc {pdiff locali}
    psubdiffcont {psubdiff locali}  nsubdiffcont {nsubdiff locali}  viali {locali metal1}
}

# pf_plant MAGDIR CELL OUT FAULT: the damaged copy OUT/CELL.{mag,gds} (errors through die)
proc pf_plant {magdir cell out fault} {
    global residue
    set ::cell $cell
    if {![file exists $magdir/$cell.mag]} { die "$magdir/$cell.mag not found" }
    if {$out eq $magdir} { die "PF_OUT must differ from PF_MAGDIR (never damage the clean cell)" }
    snap internal ; units internal
    addpath $magdir
    load $cell
    if {[property FIXED_BBOX] eq ""} { die "$cell has no FIXED_BBOX" }
    box values 0 0 0 0
    set tmp $out/.tmp[pid]
    set ::tmp $tmp
    file mkdir $tmp
    switch -- [lindex $fault 0] {
        spacing {
            # first site where a 0.14 um met1 square 0.07 um above the VGND
            # rail top (y=0.24) has nothing else within 0.14 um
            set W [lindex [property FIXED_BBOX] 2]
            set done 0
            for {set x 92} {$x + 120 < $W} {incr x 92} {
                box values [expr {$x-28}] 49 [expr {$x+56}] 118
                select clear ; select area metal1
                if {[lindex [what -list] 0] ne ""} { continue }
                select clear
                box values $x 62 [expr {$x+28}] 90 ; paint metal1
                puts "planted met1 0.14x0.14 at x=[expr {$x/200.0}] y=0.31 (0.07 um from VGND rail)"
                set done 1 ; break
            }
            # else the mirror below the VPWR rail bottom (y=2.48): a cell whose met1 rows run
            # along the VGND rail (e.g. isohi_1's NO route) has room there
            set H [lindex [property FIXED_BBOX] 3]
            for {set x 92} {!$done && $x + 120 < $W} {incr x 92} {
                box values [expr {$x-28}] [expr {$H-118}] [expr {$x+56}] [expr {$H-49}]
                select clear ; select area metal1
                if {[lindex [what -list] 0] ne ""} { continue }
                select clear
                box values $x [expr {$H-90}] [expr {$x+28}] [expr {$H-62}] ; paint metal1
                puts "planted met1 0.14x0.14 at x=[expr {$x/200.0}] y=[expr {($H-90)/200.0}] (0.07 um from VPWR rail)"
                set done 1
            }
            # else every 0.01 um along either rail: cells whose rail-side met1 rows leave
            # no site free (nand3_1, nor2_2, nor3_1: a gap at the cell edge; isolo_1: between rows)
            # (window: 0.14 um around the square, up to the rail's edge)
            foreach {side y lo hi} [list VGND 62 49 118 VPWR [expr {$H-90}] [expr {$H-118}] [expr {$H-49}]] {
                for {set x 28} {!$done && $x + 56 <= $W} {incr x 2} {
                    box values [expr {$x-28}] $lo [expr {$x+56}] $hi
                    select clear ; select area metal1
                    if {[lindex [what -list] 0] ne ""} { continue }
                    select clear
                    box values $x $y [expr {$x+28}] [expr {$y+28}] ; paint metal1
                    puts "planted met1 0.14x0.14 at x=[expr {$x/200.0}] y=[expr {$y/200.0}] (0.07 um from $side rail)"
                    set done 1
                }
            }
            if {!$done} { die "no free spot for the spacing fault" }
        }
        cut_contact {
            set node [lindex $fault 1]
            if {$node eq ""} { die "usage: FAULT=\"cut_contact NODE\"" }
            lassign [labelbox $node] x1 y1 x2 y2
            # select net starts at the box lower-left: use the label's box
            box values $x1 $y1 $x2 $y2
            select clear ; select net
            select save $tmp/net
            select clear
            # read the contact rectangles of the net back from the saved selection
            set f [open $tmp/net.mag] ; set txt [read $f] ; close $f
            set n 0 ; set layer ""
            foreach line [split $txt \n] {
                if {[regexp {^<< (\S+) >>} $line -> layer]} continue
                if {[info exists residue($layer)] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
                    # net.mag is written at magscale 1 2 like the cell: same units
                    box values $a $b $c $d
                    erase $layer
                    foreach r $residue($layer) { paint $r }
                    incr n
                }
            }
            file delete $tmp/net.mag
            if {$n == 0} { die "net $node has no licon/mcon contact" }
            puts "cut $n contact rectangles on net $node"
        }
        swap_pins {
            lassign [lrange $fault 1 2] a b
            if {$b eq ""} { die "usage: FAULT=\"swap_pins A B\"" }
            set tmpname __swap__
            foreach {from to} [list $a $tmpname $b $a $tmpname $b] {
                labelbox $from
                select clear ; select area label
                set labs [lindex [what -list] 1]
                if {[llength $labs] != 1 || [lindex $labs 0 0] ne $from} {
                    die "label box of $from holds [llength $labs] labels ($labs): ambiguous"
                }
                setlabel text $to
                select clear
            }
            puts "swapped pin labels $a <-> $b"
        }
        default { die "unknown FAULT '$fault'" }
    }
    # `save NAME` in another cwd keeps the cell name and does not touch the clean file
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
    puts "wrote $out/$cell.mag $out/$cell.gds (FAULT=$fault)"
}
if {[info exists ::plant_lib]} return

foreach v {PF_MAGDIR PF_CELL PF_OUT FAULT} {
    if {![info exists ::env($v)] || [string trim $::env($v)] eq ""} { die "env $v not set" }
}
if {[catch {
    pf_plant [file normalize $::env(PF_MAGDIR)] $::env(PF_CELL) [file normalize $::env(PF_OUT)] $::env(FAULT)
} e]} { die $e }
quit -noprompt
