source $::env(YAFL_SCRIPTS)/island.tcl
yafl_fix_rows
