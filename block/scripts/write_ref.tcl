# write_ref.tcl -- LVS reference of a routed block: write_cdl from the final odb,
# with every instance (taps and fillers included) and its power pins.
# env: BLK_ODB BLK_CDL BLK_MASTERS (spice files giving the subckt port orders).
read_db $::env(BLK_ODB)
write_cdl -include_fillers -masters $::env(BLK_MASTERS) $::env(BLK_CDL)
