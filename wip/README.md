# Work in progress: cells not yet in the kit

Not in `cells/`: the build takes every `cells/yafl__*` folder into every Liberty file and
every table (corners, Monte Carlo, minimum supply), and those runs take hours.

`yafl__tspc18_{1,2}` (issue 12): TSPC18 (Cai et al., JSSC 2019) reconstructed from public
sources (`docs/tspc18_tspc24.md`), laid out by `gen/tspc18.tcl` (27 and 29 sites). DRC clean
in both decks (between taps and in the array), LVS match, pin access, the extracted pattern
test at tt and ss, and on the R+C extraction every one of the 15 corners passes its target
with the static-hold test (`checks/corner_deck.py --verdict`). They move to `cells/` with
their rows of `reports/corners.md` (`make corners`), their Liberty (`make char`) and the
minimum-supply table (`make vmin`).

`tspc17v2_15corners.patch` (issue 10): a re-sizing of `yafl__tspc17v2_{1,2,4}` (the paper's
17-device topology kept; M1 1.68 um in two fingers, M9 L 1.5, M5 L 0.35; X1 also M10 0.42 and
M12/M17 L 0.25; a new master block `yafl::tspc17_master_v2f` in `gen/tspc17.tcl`) and their hand
CDLs. On its R+C extraction every drive passes all 15 corners (sf -40 C: none -> 10 kHz), X1's
CLK capacitance drops 9.20 -> 7.49 fF and its width 22 -> 21 sites; DRC (both decks, taps and
array), LVS and the pattern checks pass (`docs/tspc17_clockload.md`, the study and its limits).
It waits here because landing it re-makes every table whose stamp holds the V2 netlists:
`make char` (V2 at six corners), `make corners`, `make mc` (V2_1) and `make vmin`, about
12 CPU hours. Apply with `git apply wip/tspc17v2_15corners.patch`, then run those targets.
