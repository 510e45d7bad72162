# island.tcl -- synthesise 0.5 V island RTL to yafl cells only (issue 13).
#   yosys -c synth/island.tcl        (or: make synth-<design>, mk/synth.mk)
# env: YAFL_RTL   Verilog/SystemVerilog files of the island
#      YAFL_TOP   top module
#      YAFL_LIB   our Liberty (default lib/yafl__tt_025C_0v50.lib: the typical
#                 corner sizes the logic; sign-off is multi-corner, after route)
#      YAFL_OUT   mapped netlist (Verilog) to write
#      YAFL_DONT_USE  more cells the mapper may not use (names; flow/yafl.mk sets it)
# Logic maps through ABC onto our gates; flops through dfflibmap onto our flops.
# Cells that are not logic are never picked: the clock cells (CTS uses them),
# the isolation clamps and up-shifters (power intent places them), the tie cells
# (hilomap places them).  Registers with an asynchronous active-low reset (set) map
# onto yafl__dfrtp_* (yafl__dfstp_*: ff clear/preset in the Liberty); a flop kind
# our library lacks (e.g. both reset and set) stays unmapped and checks/synth_check.sh fails.
yosys -import
set lib [expr {[info exists ::env(YAFL_LIB)] ? $::env(YAFL_LIB) : "lib/yafl__tt_025C_0v50.lib"}]
foreach v {YAFL_RTL YAFL_TOP YAFL_OUT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { error "island.tcl: set $v" }
}
if {![file readable $lib]} { error "island.tcl: no Liberty $lib" }
# the cells the mapper may not use, by name from the Liberty
set dont_use {}
set fh [open $lib]; set text [read $fh]; close $fh
foreach {- name} [regexp -all -inline {\n  cell \("([^"]+)"\)} $text] {
    if {[regexp {^yafl__(clkinv|clkbuf|iso|lsup|tie)} $name]} { lappend dont_use $name }
}
if {[info exists ::env(YAFL_DONT_USE)]} { lappend dont_use {*}$::env(YAFL_DONT_USE) }
set du {}
foreach c $dont_use { lappend du -dont_use $c }
read_verilog -sv {*}$::env(YAFL_RTL)
hierarchy -check -top $::env(YAFL_TOP)
synth -top $::env(YAFL_TOP) -flatten
dfflibmap -liberty $lib {*}$du
opt_clean
abc -liberty $lib {*}$du
opt_clean -purge
# constants through tie cells, never a rail on a gate input
if {[regexp {cell \("yafl__tiehi_1"\)} $text] && [regexp {cell \("yafl__tielo_1"\)} $text]} {
    hilomap -singleton -hicell yafl__tiehi_1 HI -locell yafl__tielo_1 LO
}
opt_clean
tee -o $::env(YAFL_OUT).stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $::env(YAFL_OUT)
