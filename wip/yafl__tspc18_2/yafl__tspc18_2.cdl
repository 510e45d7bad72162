* yafl__tspc18_2 -- TSPC18 positive-edge D flip-flop, drive 2, 0.5 V island: the
* "18TSPC" of Cai et al. (IEEE JSSC 54(2), 2019), baseline [5] of the TSPC17 paper.
* Written by hand from the topology reconstructed in docs/tspc18_tspc24.md; device
* numbers M1-M14 follow the redrawn netlist that note cites, M15-M18 are its two
* inverters.  Never extracted from the layout.  Devices: nfet_01v8_lvt, pfet_01v8.
* 18 transistors, 4 clocked (M1 M2 M8 M10).  Sizing (docs/tspc18_tspc24.md, "Sizing"):
* unit widths except M1/M3; every nfet L>=0.5 (lvt at L=0.15 is weakest and spreads
* most over corners); M2 and M5 long settle the clock-edge races.
*.PININFO CLK:I D:I Q:O VGND:G VNB:G VPB:P VPWR:P
.subckt yafl__tspc18_2 CLK D Q VGND VNB VPB VPWR
* ---- master, transparent while CLK=0: SP = not D
* M1 is shared: it also feeds the slave keeper M12 through P1.  M1/M3 two fingers
* wide: SP must reach VPWR in time at sf -40 C (0.2 nA per pfet finger there) and
* keep its charge through the rising edge, when it floats until LKP has fallen
XM1  P1  CLK VPWR VPB sky130_fd_pr__pfet_01v8     w=1.68 l=0.15
XM3  SP  D   P1   VPB sky130_fd_pr__pfet_01v8     w=1.68 l=0.15
XM4  SP  LKP VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
* M5 long (weak): at the rising edge with D=0 it is SP's leak into SN/QN
XM5  SP  LKP SN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XM6  SN  D   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* M2 is shared: master hold (M5-M2-M14) and slave evaluation (M13-M2-M6).  Long, so
* that at the rising edge it opens SP's leak path after M10 has pulled LKP down, and
* at the falling edge it closes the VPWR-M1-M3-M5-M2-M14 path early
XM2  SN  CLK QN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
* ---- LKP: precharged by M8 while CLK=0, pulled low at the rising edge if SP=1
XM7  LKP SP  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM8  LKP CLK VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM9  LKP SP  LN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XM10 LN  CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* ---- slave: QB = not LKP while CLK=1; QF feeds back through M12 (from P1) and M14
XM11 QB  LKP VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM12 QB  QF  P1   VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM13 QB  LKP QN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XM14 QN  QF  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* ---- feedback inverter (QF) and output inverter (Q).  Drive 2: only the output
* inverter doubles (M17/M18 two fingers each in the layout, twice yafl__tspc18_1's
* W); the latches and the clock load are drive 1's
XM15 QF  QB  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
XM16 QF  QB  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XM17 Q   QB  VPWR VPB sky130_fd_pr__pfet_01v8     w=1.68 l=0.15
XM18 Q   QB  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5
.ends
