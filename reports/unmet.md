# Figures not yet met

The one list (DEVELOPERS.md): one row per figure an open issue asks for that the kit does not
reach yet. `.ci/run` prints it at the end of every run. A row leaves only when its command
shows the goal met. No release is tagged while a row stands.

| issue | figure | goal | measured | command |
|---|---|---|---|---|
| 10 | TSPC17 corners passed (of 15, tt/ss/ff/sf/fs x -40/25/125 C), every drive | 15 | v2_1 14, v1_1 13 (issue's sweep) | `make corners` -> reports/corners.md |
| 10 | TSPC17 X1 highest clock tt 25 C / ss 25 C / ss -40 C / worst other | >= 2 MHz / 500 kHz / 20 kHz / 10 kHz | v2_1 1 MHz / 250 kHz / 10 kHz / none | `make corners` -> reports/corners.md |
| 10 | CLK pin capacitance at tt, V2 / V1 | <= 2.5 fF / <= 2.0 fF | 9.45 / 6.52 fF | `make char` -> reports/char_compare.md |
| 10 | TSPC17 X1 area | <= 20.02 um2 (16 sites) | v2_1 27.53 um2 (22 sites), v1_1 32.53 um2 (26 sites) | `make` -> cells/*/datasheet.md |
| 10 | energy per cycle + clock driver, tt, 100 % activity | <= 3.0 fJ | v2_1 5.6 fJ | `make char` -> reports/char_compare.md |
| 10 | energy per cycle + clock driver, tt, 0 % activity (D=0) | <= 2.0 fJ | v2_1 4.8 fJ | `make char` -> reports/char_compare.md |
| 10 | MC mismatch failures, 1000 samples per X1 flop, tt and ss 25 C | 0 | v1_1 1 of 200 at ss (issue's run) | `make mc` -> reports/mc.md |
| 10 | sr320 max clock at tt with no Liberty limit violated | >= 2 MHz | 0.948 MHz with max_transition/max_capacitance violations | `make block-report` -> reports/block_sr320.md |
