# TAPCELL_TCL: the platform's taps, then the up-shifter row: YAFL_LS_RE cells
# FIXED side by side in the row at y = YAFL_LS_ROW_Y (um), two per tap, so their
# abutting VDDL met2 strips (and a bridge over the taps, post_pdn.tcl) form one
# VPWR_L rail.  Finally every tap inside the band joins the island region.
source $::env(YAFL_SCRIPTS)/island.tcl
source $::env(PLATFORM_DIR)/tapcell.tcl
set block [ord::get_db_block]
set db [ord::get_db]
set ry [yafl_um $::env(YAFL_LS_ROW_Y)]
set row ""
foreach r [$block getRows] { if {[lindex [$r getOrigin] 1] == $ry} { set row $r } }
if {$row eq ""} { error "yafl: no row at y=$::env(YAFL_LS_ROW_Y)" }
set orient [$row getOrient]
set tapm [$db findMaster $::env(TAP_CELL_NAME)]
# taps already in the row go
foreach i [$block getInsts] {
    if {[[$i getMaster] getName] eq $::env(TAP_CELL_NAME) && [[$i getBBox] yMin] == $ry} {
        odb::dbInst_destroy $i
    }
}
set ls {}
foreach i [$block getInsts] {
    if {[regexp $::env(YAFL_LS_RE) [[$i getMaster] getName]]} {
        if {![regexp {(\d+)} [$i getName] -> k]} { error "yafl: no index in [$i getName]" }
        lappend ls [list $k $i]
    }
}
set ls [lsort -integer -index 0 $ls]
set n [llength $ls]
set tw [$tapm getWidth]
set lw 0
foreach p $ls { set lw [expr {max($lw, [[[lindex $p 1] getMaster] getWidth])}] }
set ntap [expr {($n + 1) / 2 + 1}]
set width [expr {$n * $lw + $ntap * $tw}]
set rb [$row getBBox]
set sw [[$row getSite] getWidth]
set x [expr {[$rb xMin] + (([$rb xMax] - [$rb xMin] - $width) / 2 / $sw) * $sw}]
set k 0
set t 0
proc yafl_put {i x y o} { $i setOrient $o; $i setLocation $x $y; $i setPlacementStatus FIRM }
foreach p $ls {
    if {$k % 2 == 0} {
        yafl_put [odb::dbInst_create $block $tapm YAFL_LSTAP_$t] $x $ry $orient
        incr t; set x [expr {$x + $tw}]
    }
    set i [lindex $p 1]
    yafl_put $i $x $ry $orient
    set x [expr {$x + [[$i getMaster] getWidth]}]
    incr k
}
yafl_put [odb::dbInst_create $block $tapm YAFL_LSTAP_$t] $x $ry $orient
puts "yafl: $n up-shifters and [incr t] taps fixed in the row at y=$::env(YAFL_LS_ROW_Y) ($orient)"
puts "yafl: [yafl_claim_island] region members after tapcell"
