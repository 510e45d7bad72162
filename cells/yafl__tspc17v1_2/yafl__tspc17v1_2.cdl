* yafl__tspc17v1_2 -- TSPC17-V1 positive-edge D flip-flop, drive 2, 0.5 V island.
* Written by hand from the topology of Ranasinghe & Gerez (TSPC17, Fig. 3(a)),
* reconstructed from the paper's text (README "TSPC17-V2, reconstructed from the
* text"). Never extracted from the layout. Devices: nfet_01v8_lvt and pfet_01v8 only.
* Sizing (issue 10): four clocked gates, all near minimum (M2, M7, M10, M13), so
* the gates on CLK are small (the pin measures 5.4 fF at tt, about half of it layout:
* reports/char_compare.md); every race is won by device length, never by an
* nfet/pfet ratio (that ratio swings ~37000x between the sf and fs corners at -40/125 C).
*.PININFO CLK:I D:I Q:O VGND:G VNB:G VPB:P VPWR:P
.subckt yafl__tspc17v1_2 CLK D Q VGND VNB VPB VPWR
* ---- master latch, transparent while CLK=0: SP = not D, LKP precharged high
* M1/M2 stay 0.84 wide: they charge SP (and SN through M4) for a 0 at sf -40 C
XM1  P1  D   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM2  SP  CLK P1   VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM3  SP  LKP VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
* non-clocked lvt nfets at L=0.35-0.5: stronger than L=0.15 at the slow-n corners
* (reverse short-channel effect) and leakier by far less at the fast ones
XM4  SP  LKP SN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XM5  SN  D   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* M6 keeps LKP high while SP=0; M7 precharges LKP while CLK=0
XM6  LKP SP  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XM7  LKP CLK VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
* M8/M10 evaluate LKP at the rising edge and must beat M10->M9->M4 discharging SP
* (paper III-A). M9 is gated by LKP, not CLK, so its length (L=2) makes that path
* the weak one at no cost in clock load; M8 is the wide, strong side.
XM8  LKP SP  LN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XM9  SN  LKP LN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.0
XM10 LN  CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* ---- slave latch, transparent while CLK=1: QB = not LKP
XM11 QB  LKP VPWR VPB sky130_fd_pr__pfet_01v8     w=0.63 l=0.15
XM12 QB  LKP QN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM13 QN  CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
* M14 is a ratioed keeper (L=0.5): it must lose to M12+M13 at fs 125 C
XM14 QB  Q   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.5
XM15 QN  Q   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* ---- output inverter (L=0.5 n: the strong lvt length; drive scales the width)
XM16 Q   QB  VPWR VPB sky130_fd_pr__pfet_01v8     w=1.26 l=0.15
XM17 Q   QB  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5
.ends
