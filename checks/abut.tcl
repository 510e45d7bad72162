# abut.tcl -- build abutment test layouts for YAFL cells (Magic batch script).
#
#   ABUT_CELLS="c1 c2" ABUT_PATHS="dir1 dir2" ABUT_OUT=outdir \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/abut.tcl
#
# Writes into ABUT_OUT (each as .mag + .gds; kit cells are path references to
# the PDK and stream from the kit GDS, nothing is copied):
#   <CELL>__taps  tapvpwrvgnd_1 | CELL | tapvpwrvgnd_1  (clears the lone-cell
#                 nwell.4 / LU tap errors, so DRC sees only real problems)
#   abut_array    3 rows sharing rails (middle row N, rows above/below flipped
#                 in Y, as a placer does); every cell next to itself, to its X
#                 mirror and to kit cells on both sides, and under/over kit cells.
# Magic's exit code means nothing: we exit 1 on any error.

# exit, not quit: quit always exits 0. Leaves no temp folder behind.
# several Magic runs read the same cells at once: no file locks
locking disable
proc die {msg} {
    puts stderr "abut.tcl: ERROR: $msg"
    if {[info exists ::tmp]} { file delete -force $::tmp }
    exit 1
}

foreach v {ABUT_CELLS ABUT_PATHS ABUT_OUT} {
    if {![info exists ::env($v)] || [string trim $::env($v)] eq ""} { die "env $v not set" }
}
set cells $::env(ABUT_CELLS)
set out   [file normalize $::env(ABUT_OUT)]
file mkdir $out
# Absolute paths: the parent .mag records the search path it found the child in.
foreach d $::env(ABUT_PATHS) {
    if {![file isdirectory $d]} { die "ABUT_PATHS entry '$d' is not a directory" }
    addpath [file normalize $d]
}

snap internal ; units internal        ;# 1 unit = 5 nm: site 92, row 544
set ROWH 544
set TAPMAX 2800                       ;# 14 um of cells between taps (LU rule is < 15 um)
set K sky130_fd_sc_hd__
set TAP ${K}tapvpwrvgnd_1
# short aliases used in the row recipes below
array set alias [list tap $TAP inv ${K}inv_1 fill ${K}fill_1 decap ${K}decap_3]

# Child geometry (bbox incl. overhangs, and the FIXED_BBOX abutment box).
# Filled by measure before any top cell exists: it has to load each child.
proc geom {c} {
    global G
    if {![info exists G($c)]} { die "internal: $c not measured" }
    return $G($c)
}
proc measure {c} {
    global G
    if {[catch {load $c} e]} { die "cannot load $c: $e" }
    set fb [property FIXED_BBOX]
    # load of an unknown name silently makes an empty cell: no FIXED_BBOX
    if {[llength $fb] != 4} { die "$c not found in ABUT_PATHS/kit, or has no FIXED_BBOX" }
    if {[lindex $fb 0] != 0 || [lindex $fb 1] != 0 || [lindex $fb 3] != $::ROWH} {
        die "$c FIXED_BBOX '$fb' is not 0 0 W $::ROWH"
    }
    if {[lindex $fb 2] % 92 != 0} { die "$c width [lindex $fb 2] is not a multiple of 0.46 um" }
    select top cell
    set G($c) [list [box values] $fb]
    select clear
    return $G($c)
}

# Place cell c with its FIXED_BBOX lower-left at (tx,ty); fx/fy mirror in X/Y.
# getcell puts the child origin at the parent point; sideways/upsidedown flip
# about the selection bbox (which includes overhangs, e.g. nwell), so the
# parent point is pre-computed to land the abutment box exactly on target.
proc place {c tx ty fx fy} {
    lassign [geom $c] bb fb
    lassign $bb bx1 by1 bx2 by2
    set px [expr {$fx ? $tx - $bx1 - $bx2 + [lindex $fb 2] : $tx}]
    set py [expr {$fy ? $ty - $by1 - $by2 + [lindex $fb 3] : $ty}]
    box values 0 0 0 0
    getcell $c child 0 0 parent $px $py
    if {$fx} { sideways }
    if {$fy} { upsidedown }
    select clear
    puts [format "  place %-34s x=%8.3f y=%7.3f %s" $c [expr {$tx/200.0}] [expr {$ty/200.0}] \
        [expr {$fx ? ($fy ? "FS(180)" : "FN(mirror X)") : ($fy ? "S(flip Y)" : "N")}]]
    return [lindex $fb 2]
}

# One row: items are {name mirrorX}; taps at both ends and wherever the run of
# cells since the last tap would exceed TAPMAX, as a placer's tapcell step does.
proc row {y fy items} {
    global TAP TAPMAX
    set x 0 ; set run 0
    set x [expr {$x + [place $TAP $x $y 0 $fy]}]
    foreach it $items {
        lassign $it c m
        set w [lindex [geom $c] 1 2]
        if {$run > 0 && $run + $w > $TAPMAX} {
            set x [expr {$x + [place $TAP $x $y 0 $fy]}] ; set run 0
        }
        if {$w > $TAPMAX} { puts stderr "abut.tcl: WARNING: $c alone is wider than $TAPMAX units" }
        set x [expr {$x + [place $c $x $y $m $fy]}]
        set run [expr {$run + $w}]
    }
    place $TAP $x $y 0 $fy
}

# Saving under another file name would rename the cell, so save under the
# final name into a temp folder and move the files once both are written.
proc finish {name} {
    global out tmp
    set tmp $out/.tmp[pid]
    file mkdir $tmp
    select top cell
    # save with a path argument would put the path into the GDS structure name
    set here [pwd] ; cd $tmp
    if {[catch {save $name} e]} { die "save $name: $e" }
    # gds write of the whole hierarchy (kit cells stream from the kit GDS).
    # No hierarchical interaction fix-ups in the parent: a placer's GDS merge
    # (def2stream) has none either, and Magic's added implant slivers are not
    # ours to ship (they made nsdm.1 notches against kit cells).
    cif *hier write disable
    cif *array write disable
    if {[catch {gds write $name.gds} e]} { die "gds write $name: $e" }
    cd $here
    foreach f {mag gds} {
        if {![file size $tmp/$name.$f]} { die "$name.$f not written" }
        file rename -force $tmp/$name.$f $out/$name.$f
    }
    file delete -force $tmp
    puts "wrote $out/$name.mag $out/$name.gds"
}

proc newtop {name} {
    if {[cellname list exists $name] ne "0"} { die "cell name $name clashes with an existing cell" }
    cellname create $name ; load $name
}

# A Tcl error in a batch script leaves Magic exiting 0: catch everything.
if {[catch {
foreach c $cells { measure $c }
foreach {k c} [array get alias] { measure $c }
# ---- a) CELL__taps
foreach c $cells {
    newtop ${c}__taps
    puts "${c}__taps:"
    row 0 0 [list [list $c 0]]
    finish ${c}__taps
}

# ---- b) abut_array. Recipe per cell C ("C 1" = mirrored in X). Each edge of C
# (left and right, via the mirror) meets C, kit inv/fill/decap/tap; the flipped
# rows put C and kit cells over/under C and under/over kit cells.
proc seq {recipe c} {
    global alias
    set r {}
    foreach {n m} $recipe {
        lappend r [list [expr {$n eq "C" ? $c : $alias($n)}] $m]
    }
    return $r
}
set mid {} ; set above {} ; set below {}
foreach c $cells {
    set mid   [concat $mid   [seq {inv 0 C 0 C 0 C 1 C 0 fill 0 C 1 decap 0 C 0 C 1 inv 1} $c]]
    set above [concat $above [seq {decap 0 inv 0 C 0 fill 0 inv 0 C 1 decap 0 C 0} $c]]
    set below [concat $below [seq {C 0 inv 0 decap 0 C 1 C 0 fill 0 inv 0} $c]]
}
newtop abut_array
puts "abut_array row -1 (y=-2.72, flipped Y):" ; row -$ROWH 1 $below
puts "abut_array row  0 (y=0, N):"              ; row 0 0 $mid
puts "abut_array row +1 (y=2.72, flipped Y):"  ; row $ROWH 1 $above
finish abut_array
} e]} { die $e }
quit -noprompt
