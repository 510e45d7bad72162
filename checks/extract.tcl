# extract.tcl -- LVS and PEX netlists of one flat cell (Magic batch script).
# Run through checks/extract.sh, which sets EX_MAGDIR EX_CELL and runs Magic
# with the output folder as cwd: that is where .ext/.res.ext/.sim/.nodes go
# (`extract path` / `ext2spice -p` broke netlist output in 8.3.629).
# Netlists are written as *.tmp; extract.sh checks and renames them.

# several Magic runs read the same cells at once: no file locks
locking disable
proc die {msg} { puts stderr "extract.tcl: ERROR: $msg" ; exit 1 }   ;# not quit: quit exits 0
foreach v {EX_MAGDIR EX_CELL} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { die "env $v not set" }
}
set cell $::env(EX_CELL)
source [file join [file dirname [file normalize [info script]]] extract_steps.tcl]

if {[catch {
    addpath [file normalize $::env(EX_MAGDIR)]
    load $cell
    if {[property FIXED_BBOX] eq ""} { die "$cell not found (or has no FIXED_BBOX)" }
    select top cell

    extract_lvs $cell
    extract_pex $cell
} e]} { die $e }
quit -noprompt
