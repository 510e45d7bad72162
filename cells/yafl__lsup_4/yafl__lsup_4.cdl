* yafl__lsup_4 -- 0.5 V -> 1.8 V up-shifter, drive 4, for a 1.8 V sky130_fd_sc_hd row.
* Written by hand from the topology in gen/lsup.tcl (diode-mirror shifter);
* never extracted from the layout.  X = A.  VDDL is the island supply (0.5 V):
* it only gates MN2, whose source is A (A=0: MN2 on, A=VDDL: MN2 off), so the
* cell has no VDDL pfet and no VDDL nwell.
*.PININFO A:I VDDL:P X:O VGND:G VNB:G VPB:P VPWR:P
.subckt yafl__lsup_4 A VDDL X VGND VNB VPB VPWR
* ---- input pair (lvt, L=0.5: strongest lvt length at 0.5 V)
XMN1 D1 A    VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XMN2 D2 VDDL A    VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* ---- diode-mirror pull-ups (hvt): each node's own pfet is diode-connected, L=0.3
* (G1 on D1, G3 on D2), the other one is cut by the opposite node.
XG2  N1 D2   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG1  D1 D1   N1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
XG4  N2 D1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG3  D2 D2   N2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
* ---- W = not D1 and Y = not W (small: they keep the output load off D1,
* whose high level is a diode level), then X = not Y, 4 finger(s)
XN5  W  D1   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XP5  W  D1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7  Y  W    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XP7  Y  W    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1  X  Y    VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
XP1  X  Y    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN2  X  Y    VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
XP2  X  Y    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN3  X  Y    VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
XP3  X  Y    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN4  X  Y    VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
XP4  X  Y    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
