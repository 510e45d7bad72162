# damage_lvs.tcl -- many LVS compares in ONE netgen session (checks/damage_all.sh):
#
#   DL_LIST=file DL_SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl \
#   netgen -batch source checks/damage_lvs.tcl
#
# DL_LIST lines "TAG CELL LAYOUT_SPICE REF_SPICE REPORT": each the compare of
# checks/lvs.sh (lvs "LAYOUT CELL" "REF CELL" SETUP REPORT); all netlists are
# cleared before the next (a damaged copy and its clean cell share the name).
# netgen's messages of one compare come between "damage_lvs: begin TAG" and
# "damage_lvs: end TAG"; a Tcl error of netgen adds "damage_lvs: failed TAG: why".
# The verdict is read from each REPORT by the caller, as checks/lvs.sh does.
foreach v {DL_LIST DL_SETUP} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { puts "damage_lvs: ERROR: env $v not set" ; exit 1 }
}
set fh [open $::env(DL_LIST)] ; set rows [split [read $fh] \n] ; close $fh
foreach row $rows {
    if {[string trim $row] eq ""} continue
    lassign $row tag cell lay ref rep
    puts "damage_lvs: begin $tag"
    flush stdout
    if {[catch {lvs "$lay $cell" "$ref $cell" $::env(DL_SETUP) $rep} e]} {
        puts "damage_lvs: failed $tag: [string map {\n { }} $e]"
    }
    puts "damage_lvs: end $tag"
    flush stdout
    reinitialize
}
puts "damage_lvs: done"
exit 0
