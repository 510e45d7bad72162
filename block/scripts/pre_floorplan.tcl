# PRE_FLOORPLAN: the 0.5 V voltage area (region + group LOW) and its members;
# nothing of the netlist may be resized or buffered by the flow (the clock tree
# is in the RTL, and a kit buffer on an island net would be a 1.8 V cell there).
source $::env(YAFL_SCRIPTS)/island.tcl
create_voltage_domain LOW -area $::env(YAFL_ISLAND_AREA)
puts "yafl: [yafl_claim_island] island cells"
set_dont_touch [get_nets *]
set_dont_touch [get_cells *]
