# Characterisation

`make char` runs our own ngspice benches on the R+C extracted netlist of every cell
(`build/ext/<cell>/<cell>.pex.spice`) at the six corners of `char/plan.py` (tt and ss 25 C
at 0.50 V, ss -40/125 C at 0.45 V, ff -40/125 C at 0.55 V; the up-shifters' 1.8 V row and
the isolation clamps' A at 1.80/1.60/1.95 V), and writes into `build/char/`:

| output | where (build) | committed copy (`make char-update`) |
|---|---|---|
| Liberty per corner | `build/char/<corner>/yafl__<corner>.lib (the kit-style corner name, e.g. yafl__ss_n40C_0v45.lib)` | `lib/` |
| timing view (behaviour + specify) | `build/char/views/cells/<cell>/<cell>.specify.v` | `cells/<cell>/` |
| datasheet | `build/char/views/cells/<cell>/datasheet.md` | `cells/<cell>/` |
| flops beside dfxtp_1 | `build/char/views/reports/char_compare.md` | `reports/` |
| layout pictures | `build/char/img/<cell>.png` | never |
| dfxtp_1 Liberty at 0.5 V (comparison only) | `build/char/<corner>/sky130_fd_sc_hd__dfxtp_1.lib` | never |

`make char` regenerates everything (hours on 2 cores: run it before a landing that changes
its inputs), `char/check.sh regen` compares the committed copies with the regenerated ones,
byte for byte (only `date` lines are ignored), and `make char-update` copies them; commit what
it lists. CI (`./tests/test.sh`) does not re-run it all: `char_stamps` proves every committed
view was made from today's inputs, `char_rechar_<cell>_<corner>` re-characterises a fixed set
of cell:corner pairs (each bench kind at the corner hardest for it; `tests/checks.d/char.sh`)
and compares each Liberty group byte for byte, `char_resim_<cell>_<corner>` re-simulates
their checked arcs, and `spot_<corner>` re-simulates every cell's checked arc at every corner.

**The spot re-simulation** (`char/check.sh spot CORNER [LIB [CELL...]]`, `char/spot.py`) needs
no full characterisation: for each cell it takes the characteriser's own control text for the
re-simulation point (the last section of `bench.BENCHES[family]`), runs only that, one
single-threaded ngspice session a cell, and compares the arc of `check.py checked_arc` with the
Liberty's interpolation there (within 10 %). At tt it takes about 40 CPU seconds for the 52
cells with an arc. It sees the four table entries around the point of one arc a cell, not the
rest of the tables. Its planted fault (`fault_char_spot`) halves every cell's delay tables in a
copy of the tt file: every cell must fail.

**Why that can be byte-equal.** Magic writes an extraction's capacitors in an order (and with
fifth-digit sums) that changes from run to run and with the path of the tree, and ngspice's
round-off follows the order: two clean builds gave Liberty tables up to 0.5 % apart and, where
a constraint search stopped early on a flat stretch, setup 18 ns apart. `checks/extract.sh`
therefore writes the R+C netlist in a canonical form (each capacitor's nodes in name order,
values to 3 significant digits, lines sorted), the searches run to their bracket, and the
function string does not depend on Python's set order. Two builds in different folders now
give identical netlists and identical views (all 32 cells, both corners, dfxtp_1 included).
The small chance that a fifth-digit difference crosses a 3-digit rounding edge remains;
`char_regen` then fails and names the view.

## Simulator floor and model library (every deck of the kit)

Every ngspice deck (characterisation, the checks' benches, the block chain, the corner sweep
and Monte Carlo) includes `char/ngspice_options.spice`, which sets **gmin = 1e-15 S**.
ngspice's default, 1e-12 S, is a 1 Tohm path from every node at 0.5 V: 0.5 pA per node,
as large as the pull-up current of a kit hvt pfet at ss -40 C and above the real leakage of
a kit flop (dfxtp_1: about 0.1 pW with gmin 1e-18). At 1e-15 S the floor is 0.5 fA per
node, a thousand times below the smallest current a bench judges (static-current bounds,
keepers at cold skewed corners, leakage tables). The truth-table guard's `rshunt` is
1e15 ohm for the same reason. `guard_gmin` (checks/guard_gmin.sh) fails when a deck writer
does not include the file or anything sets a larger gmin; its self-test plants both faults.

Decks load `build/models/sky130_slim.lib.spice` (mk/models.mk, char/slimlib.py): the PDK's
combined library cut at build time to the devices the kit and its reference cells use. It
loads in 0.1 s instead of 8.5 s, which is most of a short deck's time, and it is the same
library: `models_equal` (char/slimlib_check.sh) compares every number of DC and transient
decks at every corner bit for bit against the full library, and its self-test plants a
changed bin parameter, a missing parameter file and a wrong corner.

## What a cell is (nothing declared per cell)

`char/cellinfo.py` reads the cell folder: the CDL's `*.PININFO` gives pins and directions;
the Verilog model, run under Icarus, gives the function (truth table of a combinational cell,
or a capture test: Q takes D at the rising CLK edge). Pin names of the kit conventions give
the family:

| family | recognised by | cells today |
|---|---|---|
| flop | inputs CLK, D; output Q; posedge capture | tspc17v1_*, tspc17v2_*, tgl24_* |
| flop with reset / set | inputs CLK, D and RESET_B (SET_B); output Q; posedge capture with the control high, control low forces Q = 0 (1) at once and through clock edges, and the next edge after its release captures D | dfrtp_*, dfstp_* |
| lsup / lsupen | power pin VDDL (with EN: enable shifter) | lsup_*, lsupen_* |
| iso | input SLEEP | isolo_*, isohi_* |
| comb | any other combinational cell | buf_*, clkbuf_*, clkinv_* |

A cell with VDDL sits in a 1.8 V row: VPWR = VPB = 1.8 V, input A swings to VDDL = 0.5 V,
every other pin to 1.8 V. All other cells are 0.5 V island cells. Drive (the `_N` suffix)
scales the load axis.

An isolation clamp mirrors the up-shifter. It is the documented entry of a 1.8 V signal
into the island: 1.8 V kit logic drives its data input A, and SLEEP comes from the island.
So the bench drives A to the corner's 1.8 V level (`vhv`, the Liberty's `voltage_map`
"VPWRH") on the 1.8 V slew axis, while the cell, SLEEP and X stay on VPWR (0.5 V). The
other arcs and the leakage states see A at that level too. The Liberty describes each clamp
as an HL level shifter as well as an isolation cell. It has `is_level_shifter`,
`level_shifter_type : HL`, `input_voltage_range` over the corners' `vhv` and
`output_voltage_range` over their `vdd`. A has `level_shifter_data_pin` and
`input_signal_level : "VPWRH"`, and its `related_power_pin` stays VPWR, because the cell has
no 1.8 V pin. The per-pin `swing` and `input_signal_level` live in `cellinfo.py`.
`char_hl` (`check.py hl`) checks all of this in every Liberty file.

## Ranges and conditions (char/plan.py)

- Input transition 20-80 % (linear ramps, ramp = slew / 0.6): tt 5, 20, 60, 180, 500 ns;
  ss 20, 70, 200, 600, 1800 ns. At 0.5 V our own buffers and flops produce 40-500 ns edges at
  tt and about four times that at ss.
- 1.8 V input pins (an up-shifter's EN, an isolation clamp's A) take 0.05, 0.2, 0.6, 1.5
  and 5 ns at every corner (`plan.slews` of a swing above 1 V). They are driven by
  `sky130_fd_sc_hd` cells, whose `default_max_transition` is 1.5 ns at tt 1.80 V,
  ss -40 C 1.60 V and ff -40 C 1.95 V alike. The ramp runs from 0 to the pin's own swing
  (the corner's `vhv`), and delays start at 50 % of that swing. The re-simulation point of
  an arc from such a pin lies on this axis.
- Load (x drive): 0.5, 2, 5, 12, 30 fF for 0.5 V outputs; 1, 4, 10, 25, 60 fF for the
  shifters' 1.8 V outputs.
- Thresholds: delay 50 %/50 %, slew 20 %/80 %, as the kit.
- Reference point (datasheets, report, pin caps, energy per cycle, constraint load):
  slew index 2 (60 ns tt, 200 ns ss), load index 1 (2 fF x drive); clock for energy per cycle
  250 kHz (the kit's pattern clock), 4 cycles after one settling cycle.

## Measurements

- **NLDM** 5 x 5 (slew x load): delay and transition of every arc, internal energy per arc
  (supply energy in the window, minus C*V^2 of the load on an output rise). A point's run is
  retried with a 3x longer time scale until the output settles, and re-run once if the time
  step (tmax = u/25) was too coarse for the measured delay.
- **Setup and hold** (flops), 3 x 3 over D slew x CLK slew (indices 0, 2, 4, as the kit's own
  constraint tables), at the reference load: the 10 % clk-to-Q degradation rule. The search
  brackets the boundary, then uses regula falsi with the Illinois rule on
  f = (clk-to-Q - 1.1 nominal)/nominal (bisection where f is not known on the failing side), and
  stops when the bracket is under 1 % of clk-to-Q (time step u/25, as the tables). An
  earlier early stop at |f| <= 0.5 % landed anywhere in the flat stretch of f that slow edges
  give, and moved setup by up to 18 ns at ss between two extractions of one cell. Neighbouring points seed the bracket.
  **Hold** first by degradation; where that does not resolve (the last passing point is less
  than 5 % degraded, i.e. a cliff: the output flips before it slows down, as the paper reports
  for TSPC17-V2), hold by the glitch-peak rule (paper V-B): the D change after the clock may move
  Q by at most 10 % of VDD. The Liberty holds whichever applied; the datasheet names it.
  The table bench's D edge leads the clock by 3.75 u plus its ramps; where a setup found is
  longer than half that lead (TSPC at ss -40 C and ff -40 C: SP precharges slowly through
  the stacked pfets), the nominal clk-to-Q was not the undegraded one, so `char.py` runs
  the whole cell again with the lead doubled (up to 64 u) and prints it. An edge row or
  column of the table starts its bracket around its neighbour's result (the offset was
  once added outside the parentheses, so the bracket sat beside the neighbour and missed:
  that, not the flops, was the "no bracket" of V1/V2 at ss 125 C and ss -40 C).
- **Minimum pulse width** (flops): the narrowest CLK high pulse (50 %-50 %, the test edge's
  high phase) and low pulse (the low phase before the test edge, D set in the high phase
  before it) after which Q still takes D within the 10 % clk-to-Q degradation rule and keeps
  it, per CLK slew of the constraint tables, the wider of the two capture values. Liberty:
  `timing_type : min_pulse_width` on CLK (rise_constraint = high, fall_constraint = low), as
  the kit's dfxtp; Verilog `$width`; datasheet row. A pulse never narrower than 1.01 of its
  own ramp: a flop that works there gets that value (an upper bound).
- **Reset / set flops** (`benches/async.ctl`, `bench.async_arcs`): every CLK/D bench above runs
  with the control (RESET_B or SET_B) held high, so their figures come out as for the other
  flops. F is the value the control forces, U = 1 - F; D is held at U.
  - control-to-Q (Liberty `timing_type : clear`, `positive_unate`, `cell_fall`/`fall_transition`
    for RESET_B; `preset`, `negative_unate`, `cell_rise`/`rise_transition` for SET_B), 5 x 5 over
    control slew x load, with the energy of the assertion (internal power of Q related to the
    control), of the release and of an assertion with Q already forced (the control pin's
    `rise_power` / `fall_power`).
  - **recovery** (`recovery_rising`, related pin CLK, `rise_constraint` on the control, 3 x 3 over
    control slew x CLK slew as setup): the release before the rising CLK edge after which the edge
    still captures U within the 10 % clk-to-Q degradation rule, the nominal being the clk-to-Q of
    a capture after a release long (4 u plus the slowest ramp) before the edge; searched exactly as
    setup (same search section, bracket seeding, stop within 1 % of the nominal). A recovery
    beyond half of that lead is an error, as a setup beyond half the D lead.
  - **removal** (`removal_rising`): the release after the rising CLK edge after which Q stays
    forced. Degradation cannot resolve it (when it passes Q does not switch, there is no delay to
    degrade), so it is the glitch-peak rule (paper V-B), searched as hold's glitch-peak search:
    Q may move towards U by at most 10 % of VDD and must end at F. The datasheet names the rule.
  - **minimum pulse width** of the control, low (`min_pulse_width`, `fall_constraint`, related pin
    the control): the narrowest low pulse (50 %-50 %, CLK low) after which Q is forced within the
    10 % degradation rule of its control-to-Q delay and stays, per control slew, floor 1.01 ramps
    as CLK's.
  - Liberty `ff` gets `clear : "!RESET_B"` (`preset : "!SET_B"`); the static bench starts with the
    control low, releases it, runs the flop sequence and ends with the control asserted through
    every (CLK, D) state and released: 12 leakage states (`when` names the control) and its pin
    capacitance. Timing view: `(RESET_B => Q)`, `$recrem` (recovery and removal: a limit may be
    negative there, as in `$setuphold`, not in `$recovery`/`$removal`) and `$width(negedge RESET_B)`.
  - `char/check.sh async` checks every such cell of every Liberty file (arc, sense, tables,
    recovery, removal, pulse width, internal power, leakage states); its planted fault turns the
    clear/preset arc into a combinational one.
- **Pin capacitance** by Eq. 7: charge from the input source between 1 % and 99 % of the ramp,
  over 0.98 of the pin's swing (an isolation clamp's A: the corner's 1.8 V level), for every
  input edge of a sequence that visits every state; every pin's ramp is the reference slew
  of the 0.5 V axis, 1.8 V pins included. Liberty rise/fall capacitance is the mean over the
  states.
- **Leakage** per state: supply current averaged over the last fifth of a 40 u hold of each state
  of the same sequence (flops: all 8 CLK, D, Q states).
- **Energy per cycle** (flops) at 250 kHz, 100 % (D toggles every cycle) and 0 % (D = 0 and
  D = 1) activity; the CLK driver's energy is reported beside.
- **Re-simulation point**: each bench also simulates its first arc halfway between table
  indices 2 and 3 (slew and load); `char_resim_*` and `spot_*` compare it with the committed
  Liberty.

**Negative extracted capacitors.** Magic's extresist spreads a net's capacitance over its
sub-nodes and can give one a negative share (TGL24: -0.15 fF on a drain node beside +0.316 fF
on its sibling, 258 ohm apart; TSPC17-V2: -0.029 fF on a CLK sub-node, -0.007 fF on Q). Such a
node has a net capacitance near or below zero, an unstable RC pole: at ff 125 C ngspice
aborted ("timestep too small") or crawled on TGL24 at the end of input ramps, at any step and
any of gmin, abstol, itl4 or integration method, which left TGL24 without a ff 125 C view.
The characterisation netlist (`build/char/<corner>/<cell>/cell.pex.spice`) therefore folds
each negative capacitor into the positive one of the same net to the same other node
(`bench.fold_negative_caps`): every net keeps its total capacitance to every neighbour, and
TGL24 moves 0.15 fF across 258 ohm (0.04 ps). The cell's `cell.cir` names how many were
folded. (The extraction itself still writes them; the corner, Monte Carlo and minimum-supply
tables use it as it is.)

**Aborted transients** are never silent: a transient that stops short is run again at tmax/4,
then at tmax/8 with a 1000x smaller first step; one that aborts at every attempt is an error
of the cell at that corner (`E`), as its measurements would otherwise read the previous run.

Tolerances: `chgtol=1e-18 reltol=1e-4` (ngspice's default charge tolerance is far above the
charges of 0.5 V nodes, so time steps would follow tmax alone). Against tmax = u/100 the tables
move by under 0.2 % and constraints by about 2 ns.

## Why one ngspice per cell and corner

Every measurement of a cell at a corner runs in one ngspice process (hundreds of transients
after one model load, with `alter` and control loops). Sourcing several cells into one ngspice
session was measured slower: ngspice 45 re-parses the sky130 library for each circuit and gets
slower each time (4.4 s, 12 s, 20 s for the first three), so a corner is a make target over
its cells and make runs them two at a time.

## Files

`cellinfo.py` (discovery), `plan.py` (numbers), `bench.py` + `benches/*.ctl` (the ngspice
control code, cut into sections and filled), `char.py` (runs a cell; writes Liberty),
`results.py` (tables), `liberty.py`, `views.py` (specify, datasheets, report), `render.py`
(KLayout pictures), `libread.py` + `check.py` + `check.sh` (the checks), `../mk/char.mk`.
