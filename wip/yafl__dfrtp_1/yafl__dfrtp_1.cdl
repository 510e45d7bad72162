* yafl__dfrtp_1 -- positive-edge D flip-flop with active-low asynchronous reset
* (RESET_B=0 forces Q=0), drive 1, 0.5 V island.  Static, contention-free
* C2MOS master-slave: clocked-inverter input and clocked-inverter feedback in
* both latches, one local clock inverter (CKN = not CLK; CLK itself is the
* other phase), reset through a NAND2 in the slave loop and a clocked NAND2
* feedback in the master.  The slave reads the master's storage node MN
* directly (inverting C2MOS into C2MOS: no race in either clock overlap).
* Sized on this netlist with 3 fF added on every internal node: all 15
* corners (tt/ss/ff/sf/fs x -40/25/125 C) pass checks/corner_deck.py.
* Written by hand from the topology (gen/dfr.tcl banner), never extracted
* from the layout.  Devices: nfet_01v8_lvt (L=0.25: ~14x the L=0.15 current at
* fs/ss -40 C) and pfet_01v8 0.84/0.15 only.
*
*   XC1,XC2    clock inverter CKN = not CLK
*   XM1..XM4   master input, transparent while CLK=0: MN = not D
*              (p: VPWR-CLK-M1PA-D-MN and VPWR-CLK-M1PB-D-MN;
*               n: VGND-CKN-M1N-D-MN)
*   XM5,XM6    master loop inverter MB = not MN
*   XM7..XM12  master feedback, on while CLK=1: MN = not (MB and RESET_B)
*              (p: VPWR-(MB || RESET_B)-M2P-CKN-MN; n: MN-CLK-MFN1-MB-MFN2-RESET_B-VGND)
*   XS1..XS4   slave input, transparent while CLK=1: SN = not MN
*   XS5..XS8   slave loop NAND2 SB = not (SN and RESET_B)
*   XS9..XS12  slave feedback, on while CLK=0: SN = not SB
*   XO1,XO2    output Q = not SB
* RESET_B=0: SB=1 at once (Q=0 whatever CLK does); CLK=0: slave feedback
* gives SN=0; CLK=1: master feedback gives MN=1, slave input SN=0.
*.PININFO CLK:I D:I RESET_B:I Q:O VGND:G VNB:G VPB:P VPWR:P
.subckt yafl__dfrtp_1 CLK D RESET_B Q VGND VNB VPB VPWR
XC1  CKN  CLK     VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XC2  CKN  CLK     VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- master input, two pfet stacks.  The series pfets set setup at the
* cold corners (pfet ~40 pA per 0.42 um at sf -40 C, nfet 3600x stronger):
* MN must pass the loop inverter's trip point within the quarter period the
* bench gives D before the edge.  One stack passed ss -40 C at 20 kHz on
* this netlist, but not on the extracted layout (~4.5 fF of wire on MN).
XM2a M1PA CLK     VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM1a MN   D       M1PA VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM2b M1PB CLK     VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM1b MN   D       M1PB VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM3  M1N  CKN     VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XM4  MN   D       M1N  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- master loop inverter: pfet 0.42 lowers its trip point, so MB falls
* early in MN's slow rise (sf -40 C setup); MB's rise has the nfet path.
XM5  MB   MN      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XM6  MB   MN      VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- master feedback (clocked NAND2 of MB and RESET_B).  XM7 0.42 (a
* keeper, a weaker pull against a late MB at the edge); XM8/XM9 0.84: with
* RESET_B=0 they pull MN up after a rising edge, which sets the removal time.
XM7  M2P  MB      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XM8  M2P  RESET_B VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM9  MN   CKN     M2P  VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM10 MN   CLK     MFN1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XM11 MFN1 MB      MFN2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XM12 MFN2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- slave input (clocked inverter of MN)
XS1  S1P  MN      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XS2  SN   CKN     S1P  VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XS3  SN   CLK     S1N  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XS4  S1N  MN      VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- slave loop NAND2 (XS6 0.84: RESET_B-to-Q is one SB rise; XS5 0.42)
XS5  SB   SN      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XS6  SB   RESET_B VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XS7  SB   SN      S2N  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XS8  S2N  RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- slave feedback (clocked inverter of SB; 0.42 pfets, a keeper)
XS9  S3P  SB      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XS10 SN   CLK     S3P  VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XS11 SN   CKN     S3N  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XS12 S3N  SB      VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- output
XO1  Q    SB      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XO2  Q    SB      VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
.ends
