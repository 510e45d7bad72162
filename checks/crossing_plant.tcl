# crossing_plant.tcl -- damaged copy of a shifter for the crossing checks'
# planted faults (Magic batch script).
#
#   PF_MAGDIR=dir PF_CELL=cell PF_OUT=build/... FAULT=vddl_on_vpwr \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/crossing_plant.tcl
#
# FAULT
#   vddl_on_vpwr  VDDL moved onto the VPWR rail: a met2 strap from the VDDL
#                 met2 bar up to the VPWR rail and a via1 onto the rail, so
#                 the cell takes its low supply from the row's VPWR.  Labels
#                 stay where they are (VDDL on the bar, VPWR on the rail).
# Output: PF_OUT/CELL.mag, .gds and .lef, same cell name as the clean one,
# and PF_OUT/CELL.lvs.spice (ext2spice lvs, as checks/extract.tcl writes it;
# extract.sh's resistance pass crashes Magic 8.3.629 on shorted ports).
# Magic's exit code means nothing: we exit 1 on any error.

locking disable   ;# parallel runs read the same cells
proc die {msg} {
    puts stderr "crossing_plant.tcl: ERROR: $msg"
    if {[info exists ::tmp]} { file delete -force $::tmp }
    exit 1
}
foreach v {PF_MAGDIR PF_CELL PF_OUT FAULT} {
    if {![info exists ::env($v)] || [string trim $::env($v)] eq ""} { die "env $v not set" }
}
set magdir [file normalize $::env(PF_MAGDIR)]
set cell   $::env(PF_CELL)
set out    [file normalize $::env(PF_OUT)]
set fault  $::env(FAULT)
if {![file exists $magdir/$cell.mag]} { die "$magdir/$cell.mag not found" }
if {$out eq $magdir} { die "PF_OUT must differ from PF_MAGDIR (never damage the clean cell)" }

if {[catch {
    snap internal ; units internal
    addpath $magdir
    load $cell
    set bb [property FIXED_BBOX]
    if {$bb eq ""} { die "$cell has no FIXED_BBOX" }
    set tmp $out/.tmp[pid]
    file mkdir $tmp
    switch -- $fault {
        vddl_on_vpwr {
            # the VDDL label's box gives the bar's height; strap at 0.3 um from the left
            box values 0 0 0 0
            if {[catch {findlabel VDDL}] || [box values] eq "0 0 0 0"} { die "no VDDL label in $cell" }
            lassign [box values] lx1 ly1 lx2 ly2
            set x 60                                   ;# 0.30 um
            set top [lindex $bb 3]                     ;# VPWR rail centre
            box values [expr {$x-26}] $ly1 [expr {$x+26}] [expr {$top+26}] ; paint metal2
            box values [expr {$x-26}] [expr {$top-26}] [expr {$x+26}] [expr {$top+26}] ; paint via1
            puts "planted met2 strap VDDL bar -> VPWR rail with via1 at x=[expr {$x/200.0}]"
        }
        default { die "unknown FAULT '$fault'" }
    }
    set here [pwd] ; cd $tmp
    select top cell
    save $cell
    gds write $cell.gds
    lef write $cell.lef
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $cell.lvs.spice
    cd $here
    foreach f {mag gds lef lvs.spice} {
        if {![file exists $tmp/$cell.$f] || ![file size $tmp/$cell.$f]} { die "$cell.$f not written" }
        file rename -force $tmp/$cell.$f $out/$cell.$f
    }
    file delete -force $tmp
    puts "wrote $out/$cell.{mag,gds,lef,lvs.spice} (FAULT=$fault)"
} e]} { die $e }
quit -noprompt
