# limits.tcl -- Liberty limits of a routed block (OpenSTA, final odb + SPEF,
# propagated clock): every max_transition and max_capacitance the libraries
# state.  env: BLK_ODB BLK_SPEF BLK_SDC BLK_LOW_LIBS BLK_LIBS (as
# numbers.tcl).  Prints "LIMIT <kind> <violations>" per kind, the violators'
# report, and "LIMITS <total>"; signoff.sh fails on any violation (issue 10).
foreach l $::env(BLK_LIBS) { read_liberty $l }
foreach l $::env(BLK_LOW_LIBS) { read_liberty $l }
read_db $::env(BLK_ODB)
read_spef $::env(BLK_SPEF)
read_sdc $::env(BLK_SDC)
set_propagated_clock [all_clocks]
set total 0
# (no max_fanout: none of the libraries states one, and OpenSTA 3.1's
# max_fanout_violation_count crashes when no limit exists)
foreach {kind flag} {max_transition -max_slew max_capacitance -max_capacitance} {
    switch $kind {
        max_transition  { set n [sta::max_slew_violation_count] }
        max_capacitance { set n [sta::max_capacitance_violation_count] }
    }
    puts "LIMIT $kind $n"
    incr total $n
    if {$n > 0} { report_check_types $flag -violators }
}
puts "LIMITS $total"
