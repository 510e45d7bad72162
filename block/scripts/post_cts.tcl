# POST_CTS: the clocks back (the placed design's SDC), then check nothing was added.
read_sdc $::env(RESULTS_DIR)/3_place.sdc
set_propagated_clock [all_clocks]
if {[llength [all_clocks]] != $::yafl_clocks} { error "yafl: clocks not restored" }
foreach inst [[ord::get_db_block] getInsts] {
    set m [[$inst getMaster] getName]
    if {[regexp {clkbuf|clkinv|_buf_|dlygate|clkdly} $m] && ![regexp {^yafl__} $m]} {
        error "yafl: CTS added [$inst getName] ($m)"
    }
}
