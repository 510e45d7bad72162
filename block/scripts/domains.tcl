# domains.tcl -- supply check of a routed block (final odb), independent of the
# flow's own global connections: the intent comes from masters and locations.
#   island cells (YAFL_ISLAND_RE, not YAFL_HIGH_RE) and any cell inside the band:
#       VPWR/VPB -> VPWR_L, VGND/VNB -> VGND
#   every other cell: VPWR/VPB -> VPWR, VGND/VNB -> VGND; VDDL -> VPWR_L
#   no instance has an unconnected supply pin; VPWR and VPWR_L are distinct nets.
# env: BLK_ODB, YAFL_*; BLK_FAULT=flop_on_vpwr plants a fault first.
# Prints "DOMAINS OK n" or "DOMAIN ERROR ..." lines and "DOMAINS FAIL n".
source $::env(YAFL_SCRIPTS)/island.tcl
read_db $::env(BLK_ODB)
set block [ord::get_db_block]
if {[info exists ::env(BLK_FAULT)] && $::env(BLK_FAULT) eq "flop_on_vpwr"} {
    foreach inst [$block getInsts] {
        if {[yafl_is_island_master [[$inst getMaster] getName]]} {
            $inst setDoNotTouch 0
            set it [$inst findITerm VPWR]
            $it disconnect
            $it connect [$block findNet VPWR]
            puts "planted: [$inst getName]/VPWR on VPWR"
            break
        }
    }
}
set box [yafl_island_box]
set bad 0; set n 0
foreach inst [$block getInsts] {
    set m [[$inst getMaster] getName]
    set low [expr {[yafl_is_island_master $m] || [yafl_inside $inst $box]}]
    foreach it [$inst getITerms] {
        set p [[$it getMTerm] getName]
        set t [[$it getMTerm] getSigType]
        if {$t ne "POWER" && $t ne "GROUND"} { continue }
        set net [$it getNet]
        set have [expr {$net eq "NULL" ? "(none)" : [$net getName]}]
        switch -- $p {
            VPWR - VPB { set want [expr {$low ? "VPWR_L" : "VPWR"}] }
            VGND - VNB { set want VGND }
            VDDL       { set want VPWR_L }
            default    { set want "?" }
        }
        incr n
        if {$have ne $want} {
            puts "DOMAIN ERROR [$inst getName] ($m) $p on $have, expected $want"
            incr bad
        }
    }
}
foreach a {VPWR VPWR_L VGND} {
    if {[$block findNet $a] eq "NULL"} { puts "DOMAIN ERROR no net $a"; incr bad }
}
if {$bad} { puts "DOMAINS FAIL $bad" } else { puts "DOMAINS OK $n supply pins" }
