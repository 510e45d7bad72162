* yafl__tspc17v2_1 -- TSPC17-V2 positive-edge D flip-flop, drive 1, 0.5 V island.
* Written by hand from the topology of Ranasinghe & Gerez (TSPC17, Fig. 3(b)),
* reconstructed from the paper's text (see cells/yafl__tspc17v2_1/README.md).
* Never extracted from the layout. Devices: nfet_01v8_lvt and pfet_01v8 only.
*.PININFO CLK:I D:I Q:O VGND:G VNB:G VPB:P VPWR:P
.subckt yafl__tspc17v2_1 CLK D Q VGND VNB VPB VPWR
* ---- master latch, transparent while CLK=0: SP = not D, LKP precharged high
* M1 1.68 (two fingers in the layout; issue 10): at sf -40 C the M1-M2 stack must
* lift SP and SN within a quarter period; a wide M1 gives the clocked M2 nearly
* all of VPWR, so M2 stays 0.84 (docs/tspc17_clockload.md)
XM1  P1  D   VPWR VPB sky130_fd_pr__pfet_01v8     w=1.68 l=0.15
XM2  SP  CLK P1   VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM3  SP  LKP VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XM4  SP  LKP SN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* M5 L=0.35: with D=1 it pulls SP down (through M4) against the off M1, whose two
* fingers leak 28 nA at fs 125 C; an lvt at L=0.35 carries 5x the L=0.15 current there
XM5  SN  D   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* M6 keeps LKP high while SP=0; M7 precharges LKP while CLK=0 (0.5 wide: fast enough
* at sf -40 C, where the pfet is weakest; not so fast that at ff 125 C the precharge
* overlaps the falling CLK edge while M13 conducts)
XM6  LKP SP  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.5 l=0.15
XM7  LKP CLK VPWR VPB sky130_fd_pr__pfet_01v8     w=0.5 l=0.15
* M8/M10 evaluate LKP at the rising edge and must beat M4/M9 (paper III-A).
* lvt nfets in SKY130 are weakest at L=0.15 (reverse short-channel effect) and
* spread 140x over corners there, so the ratio is set by length: M9 is a
* long (L=1.5) weak hold device, M8/M10 are L=0.5. M9 is clocked: at L=2 it
* was 60 % of the clock gate area; 1.5 is the shortest that holds sf -40 C
* with the wide M1 (docs/tspc17_clockload.md).
XM8  LKP SP  LN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.5
XM9  SN  CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5
* M10 0.42 (X1; M13's width, one diffusion): clocked, so no wider than the race needs
XM10 LN  CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* ---- slave latch, transparent while CLK=1: QB = not LKP
XM11 QB  LKP VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
* M12 and M17 at L=0.25 (stronger lvt, not clocked): they win back the clk-to-Q
* that the narrower M10 costs
XM12 QB  LKP QN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
XM13 QN  CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* M14 is a ratioed keeper (L=0.5): it must lose to M12+M13 at the fs corner
XM14 QB  Q   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.5
XM15 QN  Q   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* ---- output inverter
XM16 Q   QB  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM17 Q   QB  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25
.ends
