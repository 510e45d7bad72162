# Figures not yet met

The one list (DEVELOPERS.md): one row per figure an open issue asks for that the kit does not
reach yet. `.ci/run` prints it at the end of every run. A row leaves only when its command
shows the goal met. No release is tagged while a row stands.

| issue | figure | goal | measured | command |
|---|---|---|---|---|
| 10 | TSPC17 corners at which the flop reaches its target clock (of 15: tt/ss/ff/sf/fs x -40/25/125 C), every drive | 15 | V2 X1/X2/X4: 14 (sf -40 C: no clock works; SP rises through two 0.84 pfets, ~45 pA there); V1 X1/X2/X4: 11 (tt 25 C, ss 25 C, ss -40 C below target; sf -40 C none) | `make corners` -> reports/corners.md |
| 10 | X1 highest clock tt 25 C / ss 25 C / ss -40 C / worst other corner | >= 2 MHz / 500 kHz / 20 kHz / 10 kHz | v2_1 2 MHz / 500 kHz / 20 kHz / none (sf -40 C); v1_1 1 MHz / 200 kHz / 10 kHz / none (sf -40 C) | `make corners` -> reports/corners.md |
| 10 | CLK pin capacitance at tt, V2 / V1 (X1) | <= 2.5 fF / <= 2.0 fF | 9.19 / 5.40 fF (dfxtp_1 1.34 fF). Limits: V2's M9 (L=2, 0.84 um2 of clocked gate) and M8/M10 (L=0.5) hold the rising-edge race at sf, where a shorter lvt is no weaker; the CLK poly and met1 of this layout add ~2.5 fF (an all-minimum V2 has ~2 fF of gate and measured 4.6 fF, and failed 7 corners) | `make char` -> reports/char_compare.md |
| 10 | TSPC17 X1 area | <= 20.02 um2 (16 sites) | v2_1 27.53 um2 (22 sites), v1_1 32.53 um2 (26 sites). Limits: one row pair with gate pads between the rows; M9 L=2 and the two-finger M8 alone take ~3 um | `make` -> cells/*/datasheet.md |
| 10 | energy per cycle + CLK driver, tt, 100 % activity (X1) | <= 3.0 fJ | v2_1 5.40 fJ, v1_1 5.61 fJ (dfxtp_1 5.25 fJ). Limits: the CLK pin (2.3 fJ of v2_1's driver energy) | `make char` -> reports/char_compare.md |
| 10 | energy per cycle + CLK driver, tt, 0 % activity, D=0 (X1) | <= 2.0 fJ | v2_1 4.61 fJ, v1_1 4.78 fJ (dfxtp_1 2.79 fJ). Limits: the CLK pin, and LKP precharged and discharged every cycle while D=0 (dynamic master) | `make char` -> reports/char_compare.md |
| 10 | clk-to-Q rise/fall at tt, 2 fF (X1), no worse than release 1 (v2_1 161.8/193 ns, v1_1 159.6/223.6 ns) | no worse | v2_1 166.2/197.7 ns (+2.7/+2.4 %), v1_1 108.1/224.9 ns (fall +0.6 %) | `make char` -> reports/char_compare.md |
| 10 | Monte Carlo mismatch failures, 1000 samples per X1 flop at tt and ss 25 C, at the clock it states | 0 | v1_1 tt (1 MHz) 84, ss (200 kHz) 2; v2_1 tt (2 MHz) 324, ss (500 kHz) 450 (yields and 95 % intervals in reports/mc.md). Limits: the stated clock is the nominal edge of the ladder; the failures are speed: one ladder step lower (v1_1 tt 500 kHz, v2_1 tt 1 MHz, ss 200 kHz) 0 of 100 seed-1 samples fail | `make mc` -> reports/mc.md |
| 10 | sr320 max clock at tt with no Liberty limit violated | >= 2 MHz | 1.262 MHz, 0 max_transition / max_capacitance violations at tt and ss. Limits: v1_1's clk-to-Q 324.9 ns + setup 467.4 ns at the tree's CLK slew (v1_1 reaches 1 MHz in the cell's own corner test) | `make block-report` -> reports/block_sr320.md |
