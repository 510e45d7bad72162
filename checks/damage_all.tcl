# damage_all.tcl -- the Magic steps of checks/damage_all.sh, many cells in ONE
# Magic session (a session's start-up, the technology load, costs more than a
# small cell's plant or extraction).  Magic batch script:
#
#   DA_MODE=plant|extract|grid DA_LIST=file [DA_...] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/damage_all.tcl
#
# DA_MODE plant    DA_LIST lines "TOOL MAGDIR CELL OUT FAULT...": TOOL plant_fault
#                  (checks/plant_fault.tcl, FAULT as its FAULT) or damage_plant
#                  (checks/damage_plant.tcl, FAULT as its DP_FAULT); writes OUT/CELL.{mag,gds}
# DA_MODE extract  DA_LIST lines "MAGDIR CELL OUTDIR lvs|both": the steps of
#                  checks/extract.tcl (lvs: the LVS netlist only), *.spice.tmp in OUTDIR
# DA_MODE lef      DA_LIST lines "DIR CELL": DIR/CELL.lef written by Magic from DIR/CELL.mag
# DA_MODE grid     DA_LIST lines "CELL DIR": each CELL (from DIR) between two kit taps
#                  (tapvpwrvgnd_1 | CELL | tapvpwrvgnd_1, as checks/abut.tcl's CELL__taps),
#                  all rows in ONE top cell DA_TOP (DA_OUT/DA_TOP.{mag,gds}), DA_GAP um
#                  apart; writes DA_OUT/DA_TOP.regions, "CELL x1 y1 x2 y2" (um, each row's bbox)
# One line per cell: "damage_all: ok CELL", "damage_all: noplace CELL: why" (the
# cell offers no place for the fault) or "damage_all: failed CELL: why"; the
# session goes on with the next cell.  The last line is "damage_all: end".  A
# cell whose "begin" has no verdict line crashed Magic.

locking disable
foreach v {DA_MODE DA_LIST} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { puts stderr "damage_all.tcl: ERROR: env $v not set" ; exit 1 }
}
set here [file dirname [file normalize [info script]]]
# the planting scripts as libraries: their procs only, errors raised, not exits
set ::plant_lib 1
source $here/plant_fault.tcl
source $here/damage_plant.tcl
source $here/extract_steps.tcl
proc die {msg {code 1}} {
    if {[info exists ::tmp]} { file delete -force $::tmp ; unset ::tmp }
    return -code error -errorcode [list PLANT $code] $msg
}

proc lines {f} {
    set fh [open $f] ; set txt [read $fh] ; close $fh
    set out {}
    foreach l [split $txt \n] { if {[string trim $l] ne ""} { lappend out $l } }
    return $out
}

# extract_one MAGDIR CELL OUTDIR MODE: as checks/extract.tcl, in OUTDIR
proc extract_one {magdir cell outdir mode} {
    addpath $magdir
    load $cell
    if {[property FIXED_BBOX] eq ""} { error "$cell not found (or has no FIXED_BBOX)" }
    set here [pwd] ; cd $outdir
    select top cell
    # the cell before left resistance extraction on
    extract no resistance
    extract_lvs $cell
    if {$mode eq "both"} { extract_pex $cell }
    cd $here
}

# lef_one DIR CELL: the cell's LEF as checks/damage.sh writes a damaged copy's (lef write in DIR)
proc lef_one {dir cell} {
    addpath $dir
    load $cell
    if {[property FIXED_BBOX] eq ""} { error "$cell not found (or has no FIXED_BBOX)" }
    set here [pwd] ; cd $dir
    lef write $cell
    cd $here
    if {![file size $dir/$cell.lef]} { error "$cell.lef not written" }
}

set mode $::env(DA_MODE)
set rows [lines $::env(DA_LIST)]
set seen {}
switch -- $mode {
    plant - extract - lef {
        foreach row $rows {
            if {$mode eq "plant"} {
                set tool [lindex $row 0] ; lassign [lrange $row 1 3] magdir cell out
                set fault [lrange $row 4 end]
            } elseif {$mode eq "extract"} {
                lassign $row magdir cell out how
            } else {
                lassign $row out cell
            }
            # one cell name, one definition per session
            if {$cell in $seen} { puts "damage_all: failed $cell: listed twice" ; continue }
            lappend seen $cell
            puts "damage_all: begin $cell"
            flush stdout
            file mkdir $out
            if {$mode eq "plant"} {
                switch -- $tool {
                    plant_fault  { set cmd [list pf_plant [file normalize $magdir] $cell [file normalize $out] $fault] }
                    damage_plant { set cmd [list dp_plant [file normalize $magdir] $cell [file normalize $out] $fault] }
                    default      { puts "damage_all: failed $cell: unknown tool '$tool'" ; continue }
                }
            } elseif {$mode eq "extract"} {
                set cmd [list extract_one [file normalize $magdir] $cell [file normalize $out] $how]
            } else {
                set cmd [list lef_one [file normalize $out] $cell]
            }
            if {[catch $cmd e opt]} {
                set code [dict get $opt -errorcode]
                if {[lindex $code 0] eq "PLANT" && [lindex $code 1] == 3} {
                    puts "damage_all: noplace $cell: $e"
                } else {
                    puts "damage_all: failed $cell: $e"
                }
            } else {
                puts "damage_all: ok $cell"
            }
            flush stdout
        }
    }
    grid {
        # every cell between two kit taps, as abut.tcl's CELL__taps, but all rows in ONE
        # top cell, one level deep: Magic's `drc listall why` gives boxes of a cell two
        # levels down in that cell's own coordinates (and its lone-cell tap errors)
        foreach v {DA_TOP DA_OUT DA_GAP} {
            if {![info exists ::env($v)] || $::env($v) eq ""} { puts stderr "damage_all.tcl: ERROR: env $v not set" ; exit 1 }
        }
        set top $::env(DA_TOP)
        set out [file normalize $::env(DA_OUT)]
        set gap [expr {int(round($::env(DA_GAP) * 200))}]
        set TAP sky130_fd_sc_hd__tapvpwrvgnd_1
        file mkdir $out
        snap internal ; units internal
        # bbox (with overhangs) and abutment box of each child
        set wmax 0 ; set hmax 0 ; set cells {}
        foreach row [concat $rows [list [list $TAP -]]] {
            lassign $row c dir
            if {$dir ne "-"} { addpath [file normalize $dir] }
            if {[catch {load $c} e]} { puts stderr "damage_all.tcl: ERROR: cannot load $c: $e" ; exit 1 }
            set fb [property FIXED_BBOX]
            # a name Magic cannot find loads as an empty cell, without FIXED_BBOX
            if {[llength $fb] != 4 || [lindex $fb 0] != 0 || [lindex $fb 1] != 0} {
                puts stderr "damage_all.tcl: ERROR: $c not found, or its FIXED_BBOX '$fb' is not at the origin" ; exit 1
            }
            select top cell
            set bb($c) [box values]
            set fw($c) [lindex $fb 2]
            select clear
            if {$c ne $TAP} { lappend cells $c }
        }
        foreach c $cells {
            lassign $bb($c) x1 y1 x2 y2
            lassign $bb($TAP) t1 u1 t2 u2
            set tw $fw($TAP)
            set w [expr {max($tw + $x2, $tw + $fw($c) + $t2) - min($t1, $tw + $x1)}]
            set h [expr {max($y2, $u2) - min($y1, $u1)}]
            set wmax [expr {max($wmax, $w)}] ; set hmax [expr {max($hmax, $h)}]
        }
        if {[cellname list exists $top] ne "0"} { puts stderr "damage_all.tcl: ERROR: $top clashes" ; exit 1 }
        cellname create $top ; load $top
        set ncol [expr {int(ceil(sqrt([llength $cells])))}]
        set reg [open $out/$top.regions.tmp w]
        set i 0
        set tw $fw($TAP)
        foreach c $cells {
            # on a grid of pitch (largest row + gap): no two rows within gap of each other
            set x [expr {($i % $ncol) * ($wmax + $gap)}]
            set y [expr {($i / $ncol) * ($hmax + $gap)}]
            foreach {name px} [list $TAP $x $c [expr {$x + $tw}] $TAP [expr {$x + $tw + $fw($c)}]] {
                box values 0 0 0 0
                getcell $name child 0 0 parent $px $y
                select clear
            }
            lassign $bb($c) x1 y1 x2 y2
            lassign $bb($TAP) t1 u1 t2 u2
            set rx1 [expr {$x + min($t1, $tw + $x1)}] ; set rx2 [expr {$x + max($tw + $x2, $tw + $fw($c) + $t2)}]
            set ry1 [expr {$y + min($y1, $u1)}]        ; set ry2 [expr {$y + max($y2, $u2)}]
            puts $reg [format "%s %.3f %.3f %.3f %.3f" $c [expr {$rx1 / 200.0}] [expr {$ry1 / 200.0}] \
                [expr {$rx2 / 200.0}] [expr {$ry2 / 200.0}]]
            incr i
        }
        close $reg
        # as abut.tcl's finish: save under the final name in a temp folder, no hierarchy fix-ups
        set tmp $out/.tmp[pid]
        file mkdir $tmp
        set h [pwd] ; cd $tmp
        select top cell
        if {[catch {save $top} e]} { puts stderr "damage_all.tcl: ERROR: save $top: $e" ; exit 1 }
        cif *hier write disable
        cif *array write disable
        if {[catch {gds write $top.gds} e]} { puts stderr "damage_all.tcl: ERROR: gds write $top: $e" ; exit 1 }
        cd $h
        foreach f {mag gds} {
            if {![file exists $tmp/$top.$f] || ![file size $tmp/$top.$f]} { puts stderr "damage_all.tcl: ERROR: $top.$f not written" ; exit 1 }
            file rename -force $tmp/$top.$f $out/$top.$f
        }
        file delete -force $tmp
        file rename -force $out/$top.regions.tmp $out/$top.regions
        puts "damage_all: wrote $out/$top.mag $out/$top.gds, [llength $cells] regions"
    }
    default { puts stderr "damage_all.tcl: ERROR: unknown DA_MODE '$mode'" ; exit 1 }
}
puts "damage_all: end"
exit 0
