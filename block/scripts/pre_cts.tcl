# PRE_CTS: the clock tree is built in the RTL from our 0.5 V buffers, so TritonCTS
# must not add kit buffers (they would be 1.8 V cells placed outside the island).
# Without clocks it finds no clock net and adds nothing; post_cts.tcl restores them.
set ::yafl_clocks [llength [all_clocks]]
foreach c [all_clocks] { delete_clock $c }
puts "yafl: $::yafl_clocks clock(s) hidden from CTS (the tree is in the netlist)"
