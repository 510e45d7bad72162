* yafl__lsupen_1 -- 0.5 V -> 1.8 V up-shifter with enable, drive 1, 1.8 V row.
* Written by hand from the topology in gen/lsup.tcl; never extracted from the
* layout.  X = A and EN.  EN (1.8 V domain, active high) foots MN1 (MF) and
* pulls D1 to VPWR (PF) when low: X = 0 whatever A and VDDL do (VDDL = 0 V
* and A floating included).  No VDDL pfet, no VDDL nwell.
*.PININFO A:I EN:I VDDL:P X:O VGND:G VNB:G VPB:P VPWR:P
.subckt yafl__lsupen_1 A EN VDDL X VGND VNB VPB VPWR
* ---- input pair (lvt, L=0.5) and the EN footer / pull-up (1.8 V devices)
XMN1 D1 A    FS   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XMF  FS EN   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XPF  D1 EN   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 D2 VDDL A    VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* ---- diode-mirror pull-ups (hvt): each node's own pfet is diode-connected, L=0.3
* (G1 on D1, G3 on D2), the other one is cut by the opposite node.
XG2  N1 D2   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG1  D1 D1   N1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
XG4  N2 D1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG3  D2 D2   N2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
* ---- W = not D1 and Y = not W (small: they keep the output load off D1,
* whose high level is a diode level), then X = not Y, 1 finger(s)
XN5  W  D1   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XP5  W  D1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7  Y  W    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XP7  Y  W    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1  X  Y    VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
XP1  X  Y    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
