source $::env(YAFL_SCRIPTS)/island.tcl
yafl_claim_island
yafl_global_connect
if {[yafl_check_domains]} { error "yafl: cells in the wrong domain" }
