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
