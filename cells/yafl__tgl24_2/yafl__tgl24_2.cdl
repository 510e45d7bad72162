* yafl__tgl24_2 -- TGL24 positive-edge D flip-flop, drive 2, 0.5 V island.
* Conventional transmission-gate master-slave flop with local clock buffers
* and input/output buffering (Ranasinghe & Gerez, TSPC17 paper, Fig. 1(b)),
* reconstructed from the paper's Section II text (the figure is missing).
* Written by hand from the topology, never extracted from the layout.
* Devices: nfet_01v8_lvt and pfet_01v8 only. XMO1/XMO2 are drawn as two
* fingers of 0.42 each.
*
* Device names by the master/slave split:
*   XMC1..XMC4  clock buffers: CKB = not CLK, CKI = not CKB
*   XMI1,XMI2   input buffer:  DN = not D
*   XMM1..XMM8  master latch (transparent while CLK=0), storage node LKP
*   XMS1..XMS8  slave latch (transparent while CLK=1), storage node SL
*   XMO1,XMO2   output buffer: Q = not SB
* Clocked transistors (gate on CLK, CKB or CKI): XMC1-4, XMM1, XMM2, XMM6,
* XMM7, XMS1, XMS2, XMS6, XMS7 = 12 of 24.
*.PININFO CLK:I D:I Q:O VGND:G VNB:G VPB:P VPWR:P
.subckt yafl__tgl24_2 CLK D Q VGND VNB VPB VPWR
* ---- local clock buffers (n at L=0.5: the lvt nfet is weakest and most
* corner-dependent at L=0.15; a slow CKB/CKI edge widens the clock overlap)
XMC1 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XMC2 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XMC3 CKI CKB VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XMC4 CKI CKB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* ---- input buffer.  Setup is set by D -> DN -> LKP -> LKB before the edge:
* at ss on the R+C extraction it took ~0.95 us of the bench's 1 us with all
* devices at 0.42/0.15.  XMI1 at 0.84 (DN rise) and XMI2, XMM1, XMM4 at L=0.35
* (the lvt nfet is ~10x stronger at ss than at L=0.15) bring it to ~0.35 us.
XMI1 DN  D   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XMI2 DN  D   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* ---- master: TG (on while CLK=0), inverter, clocked feedback (on while CLK=1).
* LKP is the master storage node (labelled in the layout too).
XMM1 DN  CKB LKP  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMM2 LKP CKI DN   VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XMM3 LKB LKP VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XMM4 LKB LKP VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMM5 LKP LKB MFP  VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XMM6 MFP CKB VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XMM7 MFN CKI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMM8 LKP LKB MFN  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* ---- slave: TG (on while CLK=1), inverter, clocked feedback (on while CLK=0)
XMS1 LKB CKI SL   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMS2 SL  CKB LKB  VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XMS3 SB  SL  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XMS4 SB  SL  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMS5 SL  SB  SFP  VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XMS6 SFP CKI VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XMS7 SFN CKB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMS8 SL  SB  SFN  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* ---- output buffer
XMO1 Q   SB  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XMO2 Q   SB  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends
