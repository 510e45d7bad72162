# drc_magic.tcl -- Magic drc(full) on a (possibly hierarchical) top cell.
# Run through checks/drc_magic.sh, which sets DRC_DIR DRC_CELL DRC_REPORT
# [DRC_PATHS] and turns the report into an exit code.
#
# Counting: `drc listall why` over the whole top bbox re-checks the area with
# all subcells in context, so it reports subcell-internal errors and
# cell-to-cell / parent-to-child interaction errors alike, while a lone
# subcell's own tap errors (nwell.4, LU.2/3), which `drc listall count` keeps
# in the subcell, disappear once a tap cell is beside it.  Verified by
# planting errors (see checks/README or the session report).
# DRC_BOXES=file (optional): every error box too, one line "x1 y1 x2 y2<TAB>why"
# (um, top-cell coordinates), for callers that place errors in regions
# (checks/damage_all.sh).

# several Magic runs read the same cells at once: no file locks
locking disable
proc die {msg} { puts stderr "drc_magic.tcl: ERROR: $msg" ; exit 1 }   ;# not quit: quit exits 0

foreach v {DRC_DIR DRC_CELL DRC_REPORT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { die "env $v not set" }
}
set dir  [file normalize $::env(DRC_DIR)]
set cell $::env(DRC_CELL)
set rep  [file normalize $::env(DRC_REPORT)]
if {![file exists $dir/$cell.mag]} { die "$dir/$cell.mag not found" }

if {[catch {
    snap internal ; units internal              ;# boxes come back in 5 nm units
    addpath $dir
    if {[info exists ::env(DRC_PATHS)]} {
        foreach d $::env(DRC_PATHS) { addpath [file normalize $d] }
    }
    drc style drc(full)                         ;# default drc(fast) skips rules
    if {[drc list style] ne "drc(full)"} { die "could not select drc(full)" }
    load $cell
    box values 0 0 0 0
    select top cell
    drc check ; drc catchup
    set total 0 ; set body ""
    set listing [drc listall why]
    foreach {why boxes} $listing {
        set n [llength $boxes] ; incr total $n
        set xy {}
        foreach b [lrange $boxes 0 2] {
            lappend xy [join [lmap v $b {format %.3f [expr {$v/200.0}]}] " "]
        }
        append body [format "%6d  %s\n        e.g. (um) %s\n" $n $why [join $xy " | "]]
    }
    set f [open $rep.tmp w]
    puts $f "# Magic [drc list style] DRC of $cell ($dir/$cell.mag), whole hierarchy"
    puts $f "# top-cell-only error tiles (drc list count total): [drc list count total]"
    puts $f "TOTAL $total"
    puts -nonewline $f $body
    close $f
    if {[info exists ::env(DRC_BOXES)] && $::env(DRC_BOXES) ne ""} {
        set f [open $::env(DRC_BOXES).tmp w]
        foreach {why boxes} $listing {
            foreach b $boxes { puts $f "[join [lmap v $b {format %.3f [expr {$v/200.0}]}] { }]\t$why" }
        }
        close $f
        file rename -force $::env(DRC_BOXES).tmp $::env(DRC_BOXES)
    }
    file rename -force $rep.tmp $rep
    puts "DRC_TOTAL $total"
} e]} { file delete -force $rep.tmp ; die $e }
quit -noprompt
