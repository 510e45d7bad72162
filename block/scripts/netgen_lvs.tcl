# netgen_lvs.tcl -- LVS of an extracted block against its routed netlist.
# env: BLK_LAY (extracted spice) BLK_REF (reference spice of the block)
#      BLK_LIBS (spice files of the cells: the kit's spice, our hand CDLs)
#      BLK_TOP BLK_REPORT.  netgen exits 0 whatever the result: signoff.sh reads
# the report.
set c1 [readnet spice $::env(BLK_LAY)]
set c2 [readnet spice [lindex $::env(BLK_LIBS) 0]]
foreach f [lrange $::env(BLK_LIBS) 1 end] { readnet spice $f $c2 }
readnet spice $::env(BLK_REF) $c2
lvs "$c1 $::env(BLK_TOP)" "$c2 $::env(BLK_TOP)" $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $::env(BLK_REPORT) -json
