# Work in progress: cells not yet in the kit

A folder under `cells/` is taken into every Liberty file and every table (corners, Monte
Carlo, minimum supply), so a cell waits here until those runs have been made with it.

`yafl__dfrtp_{1,2}`, `yafl__dfstp_{1,2}` (issue 13): D flops with an asynchronous active-low
reset / set, a static C2MOS master-slave (`gen/dfr.tcl`: why this topology, and why TGL24
fails at sf -40 C). Drawn, DRC clean in both decks, LVS match, and on their R+C extraction
they pass all 15 corners at the corner targets (`checks/dfr_corners.sh`: the 40-bit pattern,
the static-hold test, and the reset/set bench `checks/reset_deck.py`). The characteriser
knows them (char/README.md, "Reset and set flops": clear/preset arcs, recovery by the 10 %
degradation rule, removal by the glitch-peak rule, control pulse width), and their checks
are written (`char_async`, `synth_async`, `dfr_corner_*`, `fault_dfr_reset`: they run when the
cells are in `cells/`). Measured at tt on the extraction (ns): dfrtp_1 clk-to-Q 350/264,
RESET_B->Q 150, recovery -123, removal 331, RESET_B pulse 170; dfstp_1 356/303, 156, -1, 11,
136; dfrtp_1 at ss -40 C: removal 93 us, longer than the 50 us period of its 20 kHz target.
They move to `cells/` (`git mv wip/yafl__df* cells/`) with a characterisation at six corners
(about 3 CPU hours for the four) and their minimum-supply runs (`make vmin`).

`yafl__tspc18_{1,2}` (issue 12): TSPC18 (Cai et al., JSSC 2019) reconstructed from public
sources (`docs/tspc18_tspc24.md`), laid out by `gen/tspc18.tcl` (27 and 29 sites). DRC clean
in both decks (between taps and in the array), LVS match, router pin access, the extracted
pattern test at tt and ss, and on the R+C extraction every one of the 15 corners passes its
target with the static-hold test (`checks/corner_deck.py --verdict`). They move to `cells/`
with their rows of `reports/corners.md` (`make corners` now runs only the rows whose inputs
changed: about 1 CPU hour for the two), their characterisation and the minimum-supply runs.

`sr320_flops.patch` (issue 12, Tables I and II): a routed sr320 per flop type (TSPC17-V1,
TSPC17-V2, TSPC18, TGL24, and dfxtp_1), each with a clock tree that TritonCTS builds from
`yafl__clkbuf_*` after detailed placement (`block/scripts/cts.tcl`), the ngspice decks for
the whole tree, per-part power and a clock search (`block/scripts/chain_deck.py --tree
--power --clkmax`), `block/scripts/flops.sh`, `flops_report.py`, `make sr320-flops`, and CI
that routes and signs off one block per commit in turn. Made against a development Liberty
(before this landing's characterisation): OpenSTA power at 100 % activity, tt, 100 kHz:
TSPC17-V1 0.466 uW, V2 0.477, TSPC18 0.564, TGL24 0.661, dfxtp_1 1.003 uW; ngspice of the
extracted block: TSPC17-V1 0.540 uW (-13.8 %), TSPC18 0.640 uW (-11.9 %), the 16 up-shifters
-31..-36 % (half the block's power), the clock tree within 2 %; Clk_max TSPC17-V1 tt: OpenSTA
709.6 ns, ngspice 747-751 ns (+5.3..5.8 %). It waits because its table needs TSPC18 in
`cells/` and a full `make sr320-flops` on the landed Liberty (15-25 CPU hours of ngspice at
this machine's load). Apply with `git apply wip/sr320_flops.patch`.

