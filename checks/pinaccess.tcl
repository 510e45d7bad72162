# pinaccess.tcl -- OpenROAD's detailed router (TritonRoute) looks for an access point
# on every signal pin of every cell, as it does in a block (checks/pinaccess.sh).
# One instance of each cell in each orientation a row can give it (N, FS, FN, S),
# every signal pin on a net of its own, the ORFS sky130hd tracks.  One x offset is
# enough: li1 and met2 tracks repeat with the site (0.46), met1 is horizontal (its
# 0.34 pitch divides the 2.72 row), so every placement of a cell sees the same tracks.
# env: PA_LEFS (LEF files), PA_CELLS (masters).  Prints DRT-0073 for a pin without one.
set P $::env(FLOW_HOME)/platforms/sky130hd
read_lef $P/lef/sky130_fd_sc_hd.tlef
foreach l $::env(PA_LEFS) { read_lef $l }
set db [ord::get_db]
set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] pinaccess]
$block setDefUnits [[$db getTech] getDbUnitsPerMicron]
set site 460 ; set row 2720 ; set W [expr {400 * $site}]
set x 0 ; set y 0 ; set n 0
foreach c $::env(PA_CELLS) {
    set m [$db findMaster $c]
    if {$m eq "NULL"} { puts "pinaccess: no LEF macro $c" ; exit 2 }
    foreach o {R0 MX MY R180} {
        set inst [odb::dbInst_create $block $m i[incr n]_$c]
        # the origin of a flipped instance is its bounding box corner
        set ox [expr {$o in {MY R180} ? $x + [$m getWidth] : $x}]
        set oy [expr {$o in {MX R180} ? $y + $row : $y}]
        $inst setOrient $o ; $inst setOrigin $ox $oy ; $inst setPlacementStatus PLACED
        foreach it [$inst getITerms] {
            if {[[$it getMTerm] getSigType] in {POWER GROUND}} continue
            $it connect [odb::dbNet_create $block n$n[[$it getMTerm] getName]]
        }
        set x [expr {$x + [$m getWidth] + 2 * $site}]
        if {$x > $W} { set x 0 ; set y [expr {$y + 2 * $row}] }
    }
}
$block setDieArea [odb::new_Rect 0 0 [expr {$W + 40 * $site}] [expr {$y + 3 * $row}]]
source $P/make_tracks.tcl
set_routing_layers -signal met1-met5
set_thread_count 1
if {[catch {pin_access} err]} { puts "pinaccess: $err" }
puts "pinaccess: $n instances done"
