# PDN_TCL: two grids.  CORE (VPWR 1.8 V / VGND) over the 1.8 V rows, LOW (VPWR_L
# 0.5 V / VGND) over the island band.  met1 rails follow the rows; met4 stripes
# carry the block's power pins.  VDDL pins (up-shifters) are VPWR_L; their met2
# rail is tied to the island grid in post_pdn.tcl.
source $::env(YAFL_SCRIPTS)/island.tcl
yafl_claim_island
add_global_connection -net VPWR   -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VGND   -pin_pattern {^(VGND|VNB)$} -ground
add_global_connection -net VPWR_L -region LOW -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VPWR_L -pin_pattern {^VDDL$} -power
yafl_global_connect -force

set_voltage_domain -name CORE -power VPWR -ground VGND -secondary_power VPWR_L
set_voltage_domain -region LOW -power VPWR_L -ground VGND

define_pdn_grid -name core_grid -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid core_grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core_grid -layer met4 -width 1.6 -pitch $::env(YAFL_M4_PITCH) -offset $::env(YAFL_M4_CORE_OFFSET) -nets VPWR
add_pdn_stripe -grid core_grid -layer met4 -width 1.6 -pitch $::env(YAFL_M4_PITCH) -offset $::env(YAFL_M4_GND_OFFSET) -nets VGND
add_pdn_connect -grid core_grid -layers {met1 met4}

define_pdn_grid -name low_grid -voltage_domains {LOW} -pins {met4}
add_pdn_stripe -grid low_grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid low_grid -layer met4 -width 1.6 -pitch $::env(YAFL_M4_PITCH) -offset $::env(YAFL_M4_LOW_OFFSET) -nets VPWR_L
add_pdn_stripe -grid low_grid -layer met4 -width 1.6 -pitch $::env(YAFL_M4_PITCH) -offset $::env(YAFL_M4_GND_OFFSET) -nets VGND
add_pdn_connect -grid low_grid -layers {met1 met4}
