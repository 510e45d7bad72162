* yafl__buf_8 -- 0.5 V buffer, drive 8: X = A (two inverter stages).
* Written by hand from the topology (gen/buf.tcl), never extracted.
* Stage 1 (A -> N1) 2 finger(s), stage 2 (N1 -> X) 8 finger(s); every finger
* nfet_01v8_lvt 0.42/0.15 + pfet_01v8 0.84/0.15 (balanced at 0.5 V tt).
*.PININFO A:I X:O VGND:G VNB:G VPB:P VPWR:P
.subckt yafl__buf_8 A X VGND VNB VPB VPWR
XBN0 N1 A  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XBN1 N1 A  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XBP0 N1 A  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XBP1 N1 A  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XXN0 X  N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XXN1 X  N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XXN2 X  N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XXN3 X  N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XXN4 X  N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XXN5 X  N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XXN6 X  N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XXN7 X  N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XXP0 X  N1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XXP1 X  N1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XXP2 X  N1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XXP3 X  N1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XXP4 X  N1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XXP5 X  N1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XXP6 X  N1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XXP7 X  N1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
.ends
