# magic_drc.tcl -- Magic drc(full) of a routed block GDS, flattened.
# env: BLK_GDS BLK_TOP BLK_REPORT.  Writes "TOTAL n" and one line per rule.
# Magic exits 0 whatever happens: signoff.sh reads the report.
locking disable
proc die {msg} { puts stderr "magic_drc.tcl: ERROR: $msg"; exit 1 }
if {[catch {
    snap internal ; units internal
    gds read $::env(BLK_GDS)
    set top $::env(BLK_TOP)
    if {[lsearch [cellname list allcells] $top] < 0} { die "cell $top not in $::env(BLK_GDS)" }
    load $top
    # hierarchical counts charge each cell's own context-free errors: flatten
    flatten ${top}_flat
    load ${top}_flat
    box values 0 0 0 0
    select top cell
    drc euclidean on
    drc style drc(full)
    if {[drc list style] ne "drc(full)"} { die "could not select drc(full)" }
    drc check ; drc catchup
    set total 0 ; set body ""
    foreach {why boxes} [drc listall why] {
        set n [llength $boxes] ; incr total $n
        set xy {}
        foreach b [lrange $boxes 0 2] {
            lappend xy [join [lmap v $b {format %.3f [expr {$v/200.0}]}] " "]
        }
        append body [format "%6d  %s\n        e.g. (um) %s\n" $n $why [join $xy " | "]]
    }
    set f [open $::env(BLK_REPORT).tmp w]
    puts $f "# Magic [drc list style] DRC of $top ($::env(BLK_GDS)), flattened"
    puts $f "TOTAL $total"
    puts -nonewline $f $body
    close $f
    file rename -force $::env(BLK_REPORT).tmp $::env(BLK_REPORT)
    puts "DRC_TOTAL $total"
} e]} { die $e }
quit -noprompt
