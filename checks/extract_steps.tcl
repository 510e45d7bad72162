# extract_steps.tcl -- the two extraction steps of a loaded flat cell, in the current
# folder (Magic Tcl; sourced by checks/extract.tcl and checks/damage_all.tcl, so that
# the kit's netlists and the damaged copies' are made the same way).  Each writes
# CELL.<kind>.spice.tmp; the caller checks and renames it.

# LVS netlist: devices and connectivity only, no parasitics
proc extract_lvs {cell} {
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $cell.lvs.spice.tmp
}

# PEX netlist: R (extresist) and C, every value kept (thresholds 0)
proc extract_pex {cell} {
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -o $cell.pex.spice.tmp
}
