* yafl__dfstp_2 -- positive-edge D flip-flop with active-low asynchronous set
* (SET_B=0 forces Q=1), drive 2, 0.5 V island.  Static, contention-free
* C2MOS master-slave like yafl__dfrtp_1: clocked-inverter input and
* feedback in both latches, one local clock inverter (CKN = not CLK), the
* slave reads the master's storage node MN directly.  Set goes through a
* NAND2 in the master loop (MB=1, so the master feedback gives MN=0) and a
* NOR2 in the slave loop (SB=0, Q=1 at once whatever CLK does), with one
* inverter S = not SET_B.
* Written by hand from the topology (gen/dfr.tcl banner), never extracted
* from the layout.  Devices: nfet_01v8_lvt (L=0.25) and pfet_01v8 (L=0.15).
*
*   XC1,XC2    clock inverter CKN = not CLK
*   XM1..XM4   master input, transparent while CLK=0: MN = not D (two pfet stacks)
*   XM5..XM8   master loop NAND2 MB = not (MN and SET_B)
*   XM9..XM12  master feedback, on while CLK=1: MN = not MB
*   XT1,XT2    set inverter S = not SET_B
*   XS1..XS4   slave input, transparent while CLK=1: SN = not MN
*   XS5..XS8   slave loop NOR2 SB = not (SN or S)
*   XS9..XS12  slave feedback, on while CLK=0: SN = not SB
*   XO1,XO2    output Q = not SB, two fingers each (drive 2)
* SET_B=0: S=1, SB=0, Q=1 whatever CLK does; CLK=0: slave feedback gives
* SN=1; CLK=1: MB=1, master feedback gives MN=0, slave input SN=1.
*.PININFO CLK:I D:I SET_B:I Q:O VGND:G VNB:G VPB:P VPWR:P
.subckt yafl__dfstp_2 CLK D SET_B Q VGND VNB VPB VPWR
XC1  CKN  CLK     VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XC2  CKN  CLK     VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- master input, two pfet stacks (series pfets set setup at the cold corners)
XM2a M1PA CLK     VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM1a MN   D       M1PA VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM2b M1PB CLK     VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM1b MN   D       M1PB VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM3  M1N  CKN     VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XM4  MN   D       M1N  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- master loop NAND2 (0.42 pfets: low trip point, MB falls early in MN's rise)
XM5  MB   MN      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XM6  MB   SET_B   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XM7  MB   MN      M2N  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XM8  M2N  SET_B   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- master feedback (clocked inverter of MB; 0.42 pfets, a keeper)
XM9  M3P  MB      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XM10 MN   CKN     M3P  VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XM11 MN   CLK     M3N  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XM12 M3N  MB      VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- set inverter
XT1  S    SET_B   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XT2  S    SET_B   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- slave input (clocked inverter of MN)
XS1  S1P  MN      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XS2  SN   CKN     S1P  VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XS3  SN   CLK     S1N  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XS4  S1N  MN      VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- slave loop NOR2 (series pfets 0.84: SB rises within the half period)
XS5  S2P  S       VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XS6  SB   SN      S2P  VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XS7  SB   SN      VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XS8  SB   S       VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- slave feedback (clocked inverter of SB; 0.42 pfets, a keeper)
XS9  S3P  SB      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XS10 SN   CLK     S3P  VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XS11 SN   CKN     S3N  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XS12 S3N  SB      VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- output: drive 2 = the output stage doubled (the rest as drive 1)
XO1a Q    SB      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XO1b Q    SB      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XO2a Q    SB      VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XO2b Q    SB      VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
.ends
