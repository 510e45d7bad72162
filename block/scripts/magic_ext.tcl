# magic_ext.tcl -- extract a routed block GDS for LVS (hierarchical; kit and yafl
# cells stay subcircuits, netgen compares them down to their devices).
# env: BLK_GDS BLK_TOP BLK_OUT (folder; writes BLK_TOP.spice there).
locking disable
proc die {msg} { puts stderr "magic_ext.tcl: ERROR: $msg"; exit 1 }
if {[catch {
    cd $::env(BLK_OUT)
    gds read $::env(BLK_GDS)
    set top $::env(BLK_TOP)
    if {[lsearch [cellname list allcells] $top] < 0} { die "cell $top not in $::env(BLK_GDS)" }
    load $top
    select top cell
    extract do local
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o $top.spice
    puts "EXT_DONE $top"
} e]} { die $e }
quit -noprompt
