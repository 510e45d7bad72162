* guards_shifter_devices.spice -- a made-up up-shifter netlist (not a cell of the
* kit) for checks/guard_audit.py --selftest: the shifter device rules (devices,
* pfet_well) must pass on it, and fail on its damaged variants.
* Input inverter on VDDL (0.5 V side), a 1.8 V stage gated by A and AB, an
* output inverter on VPWR (1.8 V side).
.subckt guards_shifter A X VDDL VGND VNB VPB VPWR
XP1 AB A VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 AB A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 OB A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN3 O AB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XP2 OB O VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP3 O OB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 X OB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN4 X OB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* an input pass device gated by VDDL itself (source on A), as in a diode-mirror shifter
XN5 D2 VDDL A VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
.ends
