# Figures not yet met

The one list of what is not met: one row per figure of the brief that the kit does not reach
yet, per cell, row or fault of the brief not built yet, and per check that does not run or
fails as a listed miss (a row names such a check in backquotes; `tests/run.sh` refuses a
listed miss without its row). `.ci/run` prints it at the end of every run. A row leaves
only when its command shows the goal met. No release is tagged while a row stands.

| issue | figure | goal | measured | command |
|---|---|---|---|---|
| 10 | TSPC17 corners at which the flop reaches its target clock (of 15: tt/ss/ff/sf/fs x -40/25/125 C), every drive | 15 | V2 X1/X2/X4: 15 (met with the landed re-sizing; sf -40 C 10 kHz, was none); V1 X1/X2/X4: 11 (tt 25 C, ss 25 C, ss -40 C below target; sf -40 C none: the V1 path LKP -> M8 -> LN -> M9 -> SN -> M5 holds LKP low against the precharge there). Next: the V2 recipe (wide two-finger D pull-up) for V1 | `make corners` -> reports/corners.md |
| 10 | X1 highest clock tt 25 C / ss 25 C / ss -40 C / worst other corner | >= 2 MHz / 500 kHz / 20 kHz / 10 kHz | v2_1 2 MHz / 500 kHz / 20 kHz / 10 kHz (met); v1_1 1 MHz / 200 kHz / 10 kHz / none (sf -40 C) | `make corners` -> reports/corners.md |
| 10 | CLK pin capacitance at tt, V2 / V1 (X1) | <= 2.5 fF / <= 2.0 fF | 7.48 / 5.40 fF (dfxtp_1 1.34 fF; V2 was 9.19 before the landed re-sizing). Limits (docs/tspc17_clockload.md): the sf -40 C D pull-up through two svt pfets in series ties M2 to 0.84 um; the V2 hold race sits on the clocked M9 (L 1.5 is the shortest that holds sf -40 C); this floorplan adds 3-4 fF of CLK poly and met1 whatever the gates | `make char` -> reports/char_compare.md |
| 10 | TSPC17 X1 area | <= 20.02 um2 (16 sites) | v2_1 26.28 um2 (21 sites; was 22), v1_1 32.53 um2 (26 sites). Limits: one row pair with gate pads between the rows; M9 L=1.5 and the two-finger M1/M8 alone take ~3 um | `make` -> cells/*/datasheet.md |
| 10 | energy per cycle + CLK driver, tt, 100 % activity (X1) | <= 3.0 fJ | v2_1 5.07 fJ (was 5.40), v1_1 5.61 fJ (dfxtp_1 5.25 fJ). Limits: the CLK pin (1.89 fJ of v2_1's driver energy) | `make char` -> reports/char_compare.md |
| 10 | energy per cycle + CLK driver, tt, 0 % activity, D=0 (X1) | <= 2.0 fJ | v2_1 4.20 fJ (was 4.61), v1_1 4.78 fJ (dfxtp_1 2.79 fJ). Limits: the CLK pin, and LKP precharged and discharged every cycle while D=0 (dynamic master) | `make char` -> reports/char_compare.md |
| 10 | clk-to-Q rise/fall at tt, 2 fF (X1), no worse than release 1 (v2_1 161.8/193 ns, v1_1 159.6/223.6 ns) | no worse | v2_1 146.1/191.9 ns (met), v1_1 108.1/224.9 ns (fall +0.6 %) | `make char` -> reports/char_compare.md |
| 10 | Monte Carlo mismatch failures, 1000 samples per X1 flop at tt and ss 25 C, at the clock it states | 0 | v1_1 tt (1 MHz) 84, ss (200 kHz) 2; v2_1 tt (2 MHz) 100, ss (500 kHz) 45 (the landed re-sizing; was 324 / 450; yields and 95 % intervals in reports/mc.md). Limits: the stated clock is the nominal edge of the ladder; the failures are speed: one ladder step lower (v1_1 tt 500 kHz, v2_1 tt 1 MHz, ss 200 kHz) 0 of 100 seed-1 samples failed (earlier sizing) | `make mc` -> reports/mc.md |
| 10 | sr320 max clock at tt with no Liberty limit violated | >= 2 MHz | 1.268 MHz, 0 max_transition / max_capacitance violations at tt and ss. Limits: v1_1's clk-to-Q 324.9 ns + setup 467.4 ns at the tree's CLK slew (v1_1 reaches 1 MHz in the cell's own corner test) | `make block-report` -> reports/block_sr320.md |
| 11 | TSPC17 minimum supply at 10 kHz, tt 25 C / ss -40 C (R+C, pattern + static hold) | <= 0.30 V / <= 0.40 V | tt: v2_{1,2,4} 0.22/0.21/0.20 V, v1_{1,2,4} 0.22 V (met); ss -40 C: v2 0.45 V (was 0.47 before the landed re-sizing), v1 0.49 V (dfxtp_1: 0.39 V at tt, none at ss -40 C). Limits: at ss -40 C the svt pfets of the master's precharge and the keepers are too weak below 0.45 V for a 10 kHz clock | `make vmin` -> reports/vmin.md |
| 11 | characterisation of the whole kit at every corner, wall time on 2 cores | <= 30 min | 14 100 s of single-run time summed over 54 cells x 6 corners on an unloaded share (`make char-times`, last landing), about 2 h on 2 cores. This landing's run summed 61 919 s (tt 12 875, ss 16 043, ss_n40C 10 737, ss_125C 6 820, ff_n40C 10 422, ff_125C 5 022 s) on a machine loaded 2-3x (the Monte Carlo, corner and supply runs beside it, load 20-30 on 8 cores): not comparable. Limits: each flop takes 100-1000 s per corner (setup/hold and minimum-pulse-width searches: 400-530 ngspice runs). Next: assemble each Liberty from the committed cell groups whose per-cell stamp is today's, so that only changed cells run | `make char-times` |
| 11 | Liberty delay tables against a re-simulation between indices (halfway between slew and load indices 2 and 3), every cell at every corner | <= 10 % | tt, ss, ss -40 C, ff -40 C, ff 125 C: every value within 10 % (the spot re-simulation of every cell's checked arc, `char/check.sh spot`: worst 4.3 % tt, 4.8 % ss, 9.3 % ss -40 C, 9.6 % ff -40 C, 8.5 % ff 125 C); ss 125 C: 19 of 52 cells out, all on cell_rise of the logic gates and inverters (11.9-18.8 %, worst clkinv_4/8 and inv_4). CI holds them as listed misses: `spot_ss_125C` (every cell's checked arc) and `char_resim_yafl__inv_4_ss_125C` (18.8 %). Limits: the ss 125 C slew axis steps by 3x (10-30-90-270-800 ns) and a 0.45 V gate's rise delay bends between 90 and 270 ns. Next: a denser ss 125 C axis (char/plan.py), which re-makes every cell's characterisation | `bash char/check.sh spot ss_125C`; `bash char/check.sh resim_pair yafl__inv_4:ss_125C` |
| 12 | TSPC18 and TSPC24 cells at every corner on their extracted layouts | 15 corners each, both cells | TSPC18 X1/X2: drawn, DRC/LVS clean, all 15 corners at their targets on the R+C extraction (`checks/corner_deck.py --verdict`), waiting in wip/ for their characterisation and table rows; TSPC24: not reconstructed (no public device-level description reachable) | `python3 checks/corner_deck.py` per docs/tspc18_tspc24.md |
| 12 | STA vs ngspice on every sr320 (power, Clk_max); TSPC17 against TSPC18/TSPC24 power at 100 % activity | within 2 %; TSPC17 lower | not met on a development Liberty (wip/sr320_flops.patch, not landed): power at tt, 100 %: TSPC17-V1 -13.8 %, TSPC18 -11.9 % (the 16 up-shifters -31..-36 %, half the block's power; the clock tree within 2 %); Clk_max TSPC17-V1 tt +5.3..5.8 %; TSPC17 below TSPC18 by OpenSTA at tt and ss (V1 0.466, V2 0.477, TSPC18 0.564 uW) and by ngspice for V1 at tt. The other blocks, 20 % activity and ss not measured | `make sr320-flops` (wip/sr320_flops.patch) |
| 13 | every logic gate >= 10x faster than its kit twin at tt 25 C (fanout of 4, both edges) | 10x | 33 of 34 gates; buf_4 rise 9.99x (one first-stage finger drives four: the clkbuf_4 form with two is 15.9x but 9 sites) | `make twins` -> reports/gates_twins.md |
| 13 | area within 1.25x of the kit twin (sites) | <= 1.25x | 23 of 34: buf_1/2/4 and clkbuf_1/2/4/8 (two stages, hvtp corner margin), inv_2, nand2_1 and nor2_1 (4 vs 3), o22ai_1 (7 vs 5): every pfet gate 0.56 um inside the cell (template) | `make twins` -> reports/gates_twins.md |
| 13 | always-on controller (examples/aon_ctrl: RTL mapped by flow/yafl.mk, routed in the island, CTS and repair with yafl cells; DRC both decks 0, LVS, domains, GLS, limits and timing at tt/ss, ngspice path vs Icarus pass): >= 1 MHz at tt; slack at 32.768 kHz ss 25 C > 50 %; STA vs ngspice on its critical path within 5 % | >= 1 MHz; > 50 %; 5 % | tt 0.277 MHz (register-to-register min period 3610.3 ns); ss slack 16872.7 ns = 55.3 % by OpenSTA (met); STA error on the simulated path's period -9.5 % at tt, -10.8 % at ss (OpenSTA optimistic at nearly every stage). Limits: tt: the flop alone takes about 715 of the 1000 ns (clk-to-Q + setup at the tree's slew), and the path is 17-19 cells (24-bit compare, then the FSM and counter next state, buffers from repair). STA: ngspice is slower than the tables at nearly every stage: they are right for the linear ramps the char benches drive, but not for real 0.5 V edges with their slow tail above 80 % (a buf_2 driven by the real edge of the buf_2 before it took 162.3 ns in ngspice against 147.3 ns by STA; the same buf_2 from a linear ramp of its in-place slew 147.7 ns). Next: characterise with a real driver's waveform. yafl__xor2_1 is now used (12 in this layout, router pin access fixed) and every LEF lists its mcons (no router mcon beside one); the flops with asynchronous reset/set wait in wip/ | `make example-report-aon_ctrl` -> reports/aon_ctrl.md |
| 19 | cells waiting in wip/: none of their checks runs (DRC, LVS, pattern, corners, characterisation, damage), and they are in no Liberty file | 0 cells in wip/ | 6: `yafl__tspc18_1`, `yafl__tspc18_2` (drawn, DRC/LVS clean, 15 corners pass on the extraction; no characterisation, no rows of reports/corners.md), `yafl__dfrtp_1`, `yafl__dfrtp_2`, `yafl__dfstp_1`, `yafl__dfstp_2` (drawn, DRC/LVS clean, 15 corners pass; no characterisation at six corners, no minimum-supply runs). `./tests/test.sh` names each on a "not run" line; the `wip_rows` check fails when a cell of wip/ has no row here | `ls -d wip/yafl__*` |
| 19 | damaged copies that their simulation check passes (every damage kind on every cell, `checks/damage_all.sh`) | 0 | 5 listed misses, each caught by LVS: the only contact of input A's gate node removed passes the truth-table test on `damage_contact_sim_yafl__nand2_4`, `damage_contact_sim_yafl__nor2_2`, `damage_contact_sim_yafl__nor2_4` (A runs on two or three poly islands; with one island cut the other fingers still switch, and every level stays within 10 % of its rail: nand2_4 low 12 mV, nor2_2 31 mV); an inner gate cut passes it on `damage_swap_sim_yafl__tiehi_1`, `damage_swap_sim_yafl__tielo_1` (the floating gate sits at 0 V through the bench's 1e-15 S shunt, and the truth-table test cannot tell an undriven output from a driven level). Next: a drive test (the output against a load) beside the truth table | `bash checks/damage_all.sh contact_sim --only yafl__nand2_4` (and the others by name) |
| 19 | a Liberty value changed anywhere in a cell's group, caught by CI on every cell | every value of every cell | a value near the re-simulation point of each cell's checked arc, at every corner (the spot re-simulation, 52 cells; planted: every cell's delay tables halved, `fault_char_spot`); every value of both tie cells at every corner and of the fixed pairs (the byte-for-byte re-characterisation, `char_rechar_*`; planted: a leakage digit, `fault_char_rechar`, `fault_char_rechar_tie`). A value elsewhere in a table, on another arc, or in the power and constraint tables of a cell outside the fixed pairs is caught only by `make char` (its input stamp is checked, its value is not) | `bash char/check.sh spot tt` |
| 19 | `.ci/run` on a clean clone with two cores, wall time | <= 3600 s | 3287.7 s at d3332e0 and 3645.3 s at dc44459 (the same checks; 4755 s against 5563 s summed check time: the machine slower in the second run); the build alone 858-903 s (the ORFS runs of the blocks and examples, about 1 390 s of flow time two at a time; 382-420 s in earlier runs). Next: cut the build's flow time, and the longest checks (`block_sr320_base_chain` 495-667 s) | `CI=true taskset -c 0,1 ./.ci/run` |
