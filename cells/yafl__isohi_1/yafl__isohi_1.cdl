* yafl__isohi_1 -- 0.5 V isolation clamp-1, drive 1: X = A | SLEEP (SLEEP active high).
* Written by hand from the topology (gen/iso.tcl), never extracted.
* NOR2(A, SLEEP) -> NO, output inverter NO -> X with 1 finger(s).
* SLEEP=1: XNS holds NO low, XPS (series, next to NO) is off: no VPWR-GND path
* whatever A does (A reaches gates only; it may float anywhere in 0..1.8 V).
*.PININFO A:I SLEEP:I X:O VGND:G VNB:G VPB:P VPWR:P
.subckt yafl__isohi_1 A SLEEP X VGND VNB VPB VPWR
XNA NO A     VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNS NO SLEEP VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA M  A     VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XPS NO SLEEP M    VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XXN0 X  NO    VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XXP0 X  NO    VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
.ends
