* yafl__isolo_4 -- 0.5 V isolation clamp-0, drive 4: X = A & !SLEEP (SLEEP active high).
* Written by hand from the topology (gen/iso.tcl), never extracted.
* SLEEP inverter -> SB, NAND2(A, SB) -> NO, output inverter NO -> X with 4 finger(s).
* SLEEP=1: SB=0, XPB holds NO high, XNB (series, next to GND) is off: no
* VPWR-GND path whatever A does (A reaches gates only; 0..1.8 V).
*.PININFO A:I SLEEP:I X:O VGND:G VNB:G VPB:P VPWR:P
.subckt yafl__isolo_4 A SLEEP X VGND VNB VPB VPWR
XNS SB SLEEP VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPS SB SLEEP VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XNB M  SB    VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNA NO A     M    VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPB NO SB    VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XPA NO A     VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XXN0 X  NO    VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XXN1 X  NO    VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XXN2 X  NO    VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XXN3 X  NO    VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XXP0 X  NO    VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XXP1 X  NO    VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XXP2 X  NO    VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XXP3 X  NO    VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
.ends
