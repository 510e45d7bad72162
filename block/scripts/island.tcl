# island.tcl -- procedures shared by the block flow hooks (sourced by each hook).
# The 0.5 V island is one region LOW (a full-width band of rows, env YAFL_ISLAND_AREA
# in um); its cells are the instances whose master matches YAFL_ISLAND_RE, plus the
# taps and fillers that land inside the band.  Power: VPWR (1.8 V), VPWR_L (0.5 V),
# VGND shared.

proc yafl_um {v} { return [expr {round($v * [[ord::get_db_block] getDbUnitsPerMicron])}] }

proc yafl_island_box {} {
    lassign $::env(YAFL_ISLAND_AREA) x0 y0 x1 y1
    return [list [yafl_um $x0] [yafl_um $y0] [yafl_um $x1] [yafl_um $y1]]
}

proc yafl_inside {inst box} {
    lassign $box x0 y0 x1 y1
    set b [$inst getBBox]
    return [expr {[$b xMin] >= $x0 && [$b xMax] <= $x1 && [$b yMin] >= $y0 && [$b yMax] <= $y1}]
}

proc yafl_is_island_master {name} {
    if {[info exists ::env(YAFL_HIGH_RE)] && [regexp $::env(YAFL_HIGH_RE) $name]} { return 0 }
    return [regexp $::env(YAFL_ISLAND_RE) $name]
}

# Put INST in region and group LOW (gpl/dpl fence the group; add_global_connection
# -region matches on the instance's region).
proc yafl_claim {inst} {
    set block [ord::get_db_block]
    set r [$block findRegion LOW]
    set g [$block findGroup LOW]
    if {[$inst getRegion] eq "NULL"} { $r addInst $inst }
    if {$g ne "NULL" && [$inst getGroup] eq "NULL"} { $g addInst $inst }
}

# Claim the island cells by master, and every placed physical cell (tap, fill,
# decap) lying inside the band.  Returns the number of region members.
proc yafl_claim_island {} {
    set block [ord::get_db_block]
    set box [yafl_island_box]
    set n 0
    foreach inst [$block getInsts] {
        set m [[$inst getMaster] getName]
        if {[yafl_is_island_master $m]} {
            yafl_claim $inst
        } elseif {[$inst isPlaced] && [yafl_inside $inst $box]} {
            if {[regexp {tapvpwrvgnd|__fill_|__decap_} $m]} { yafl_claim $inst } \
            else { error "yafl: $m [$inst getName] sits in the island but is not an island cell" }
        }
        if {[$inst getRegion] ne "NULL"} { incr n }
    }
    return $n
}

# Check: every island cell inside the band, every other cell outside it.
proc yafl_check_domains {} {
    set block [ord::get_db_block]
    set box [yafl_island_box]
    set bad 0
    foreach inst [$block getInsts] {
        if {![$inst isPlaced]} { continue }
        set in [yafl_inside $inst $box]
        set reg [expr {[$inst getRegion] ne "NULL"}]
        if {$in != $reg} {
            puts "yafl: DOMAIN ERROR [$inst getName] ([[$inst getMaster] getName]) inside=$in region=$reg"
            incr bad
        }
    }
    return $bad
}

# Rows: one full-width row per site row, orientation alternating R0/MX from the
# core bottom, except the rows YAFL_ROW_GAPS (indices) left empty between the
# domains (initialize_floorplan cuts rows around the voltage area with a gap far
# larger than needed).
proc yafl_fix_rows {} {
    set block [ord::get_db_block]
    set rows [$block getRows]
    set site [[lindex $rows 0] getSite]
    set core [$block getCoreArea]
    set sw [$site getWidth]
    set sh [$site getHeight]
    set x0 [$core xMin]; set y0 [$core yMin]
    set nx [expr {([$core xMax] - $x0) / $sw}]
    set ny [expr {([$core yMax] - $y0) / $sh}]
    foreach r $rows { odb::dbRow_destroy $r }
    set gaps [expr {[info exists ::env(YAFL_ROW_GAPS)] ? $::env(YAFL_ROW_GAPS) : {}}]
    for {set i 0} {$i < $ny} {incr i} {
        if {$i in $gaps} { continue }
        set o [expr {$i % 2 ? "MX" : "R0"}]
        odb::dbRow_create $block ROW_$i $site $x0 [expr {$y0 + $i * $sh}] $o HORIZONTAL $nx $sw
    }
    puts "yafl: rebuilt [llength [$block getRows]] rows of $nx sites (gaps: $gaps)"
}

# global_connect skips dont_touch instances: lift it around the call.
proc yafl_global_connect {args} {
    unset_dont_touch [get_cells *]
    global_connect {*}$args
    set_dont_touch [get_cells *]
}
