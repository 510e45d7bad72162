# gen/build.tcl -- Magic batch driver: build the cells named in $YAFL_CELLS.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gen/build.tcl
# YAFL_CELLS: cell names (cells/<name>/<name>.tcl holds the generator call)
# YAFL_OUT  : output root; each cell lands in $YAFL_OUT/<name>/
# Magic exits 0 even when a script fails, so every failure ends in `exit 1`.
locking disable   ;# parallel builds and checks read the same cells
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
if {[catch {
    source $here/yafl.tcl
    # every other gen/*.tcl holds one topology (defaults / check / draw)
    foreach t [lsort [glob $here/*.tcl]] {
        if {[file tail $t] ni {yafl.tcl build.tcl}} { source $t }
    }
    snap internal
    foreach cell $env(YAFL_CELLS) {
        set yafl_out [file join $env(YAFL_OUT) $cell]
        puts "yafl: building $cell"
        # YAFL_CELLDIR: where the generator calls live (default cells/; scratch work elsewhere)
        set celldir [expr {[info exists env(YAFL_CELLDIR)] ? $env(YAFL_CELLDIR) : [file join $root cells]}]
        source [file join $celldir $cell $cell.tcl]
    }
} err]} {
    puts stderr "yafl: build failed: $err"
    puts stderr $::errorInfo
    exit 1
}
exit 0
