# crossing_rails.tcl -- no VDDL shape may touch a shared rail (Magic batch).
#
#   CR_PAIRS="magdir1 cell1 magdir2 cell2 ..." CR_REPORT=file \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/crossing_rails.tcl
#
# For each cell: start at the VDDL port label, select the whole electrical
# net (`select net`: every shape on every layer connected to it), save that
# selection and read its rectangles back.  A rectangle on li, mcon or met1
# that reaches into a rail band (met1 rail y -0.24..0.24 and 2.48..2.96 um,
# li rail y -0.085..0.085 and 2.635..2.805 um; touching counts) means VDDL is
# on or joined to VPWR/VGND.  Since a joined net contains the rail itself,
# this also catches VDDL connected to a rail anywhere in the cell.
# Report lines: "CELL <name> TOUCH <n>" plus "  <layer> <x1 y1 x2 y2 um>".
# Run through checks/crossing_rails.sh, which turns the report into an exit code.

locking disable   ;# parallel runs read the same cells
proc die {msg} {
    puts stderr "crossing_rails.tcl: ERROR: $msg"
    if {[info exists ::tmp]} { file delete -force $::tmp }
    exit 1
}
foreach v {CR_PAIRS CR_REPORT} {
    if {![info exists ::env($v)] || [string trim $::env($v)] eq ""} { die "env $v not set" }
}
set rep [file normalize $::env(CR_REPORT)]
# rail bands per layer, internal units (5 nm): y ranges
array set band {
    metal1 {{-48 48} {496 592}}
    viali  {{-17 17} {527 561}}
    locali {{-17 17} {527 561}}
}

if {[catch {
    snap internal ; units internal
    set tmp [file dirname $rep]/.cr[pid]
    file mkdir $tmp
    set body ""
    foreach {dir cell} $::env(CR_PAIRS) {
        addpath [file normalize $dir]
        load $cell
        if {[property FIXED_BBOX] eq ""} { die "$cell not found in $dir (or has no FIXED_BBOX)" }
        box values 0 0 0 0
        if {[catch {findlabel VDDL}] || [box values] eq "0 0 0 0"} { die "$cell: no VDDL label" }
        select clear ; select net
        select save $tmp/net
        select clear
        set f [open $tmp/net.mag] ; set txt [read $f] ; close $f
        file delete $tmp/net.mag
        set hits {} ; set layer "" ; set nrect 0
        foreach line [split $txt \n] {
            if {[regexp {^<< (\S+) >>} $line -> layer]} continue
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
            incr nrect
            if {![info exists band($layer)]} continue
            foreach b $band($layer) {
                lassign $b b1 b2
                if {$y1 <= $b2 && $y2 >= $b1} {
                    lappend hits [format "  %s %.3f %.3f %.3f %.3f" $layer \
                        [expr {$x1/200.0}] [expr {$y1/200.0}] [expr {$x2/200.0}] [expr {$y2/200.0}]]
                }
            }
        }
        if {$nrect == 0} { die "$cell: the VDDL net selection is empty" }
        append body "CELL $cell TOUCH [llength $hits] OF $nrect\n"
        foreach h $hits { append body "$h\n" }
    }
    file delete -force $tmp
    set f [open $rep.tmp w] ; puts -nonewline $f $body ; close $f
    file rename -force $rep.tmp $rep
} e]} { die $e }
quit -noprompt
