# YAFL — standard cells for a 0.5 V island in sky130_fd_sc_hd

YAFL is a small standard-cell kit for SKY130 (`sky130A`): flip-flops that work at
0.5 V and cells that carry signals up to the 1.8 V `sky130_fd_sc_hd` domain. Every
cell is generated from Magic Tcl, built into `build/`, and checked by DRC (Magic and
the kit's KLayout deck), LVS against a CDL written from the topology, and ngspice on the extracted
netlist with parasitics.

## First commands

On a fresh machine with the tools of this workplace on PATH and the PDK in `$PDK_ROOT`:

```sh
make -j2          # build the whole kit: every cell, view and corner, the blocks and examples, into build/
./tests/test.sh   # build what the checks need, then run every check; ends with "N passed, N failed"
make lib-views    # only the library views, in under a minute on 2 cores (below)
```

`make lib-views` builds every cell's layout and merges the per-cell files into one file per
view: `build/lib/yafl.lef`, `yafl.v` (functional models), `yafl.specify.v` (timing views),
`yafl.cdl` (the CDLs written from the topology) and `yafl.gds`. With the committed Liberty files `lib/*.lib`
that is GDS, LEF, Liberty and Verilog of the whole kit, without characterisation.
`lib/yafl.lef` is the committed copy of the merged LEF. The GDS stays in `build/`. The
`lib_views` check fails when a merged file misses a cell of `cells/` or differs from a
merge of today's per-cell files (planted faults: a cell left out, a cell's CDL changed
after the merge).

Each of them stops at once with a clear message if a tool (magic, netgen, klayout and
its strm2gds, ngspice, iverilog, vvp, python3 with its klayout module, openroad, sta, yosys,
flock, timeout, tar), `$FLOW_HOME` (OpenROAD-flow-scripts' flow folder with its sky130hd
platform) or a PDK file the build reads is missing (`make tools`, `checks/tools.sh`, which
names each missing item and what needs it). Nothing needs installing from a
package registry. `.ci/run` runs exactly `./tests/test.sh`. `make check-<name>` runs one
check (`make list-checks` names them). Checks run two at a time (`JOBS=2`); each
ngspice run is single-threaded.

**The same checks on every run.** CI runs the fixed list `tests/checks.list`: every check
and every planted fault by name and command. `tests/checks.sh` writes it from the cells of
`cells/` (`make update-checks`), and the `check_list` check fails when the committed list
differs from today's. Nothing in it is chosen by the date, the commit or a draw, and
`tests/run.sh` prints the list's sha256 at the top of the run, so two runs can be compared.
Every damage kind runs on every cell it applies to (`checks/damage_all.sh`, one batch a kind:
one DRC run a deck over an array of damaged copies, one netgen run, a few ngspice sessions).
A cell waiting in `wip/` has no check in the list: the run names it on a "not run" line, and
its row in `reports/unmet.md` says so (`wip_rows`). A case the kit fails today and cannot fix
yet stays in the list as a *listed miss*: its row in `reports/unmet.md` names the check, the
run prints it as a miss and does not count it as failed, and the run fails when a listed
miss passes (its row must then go).

**The build writes no tracked file.** The LEF Magic writes, the merged LEF, the
clocked-transistor table and the originality report stay in `build/`; their checks
(`lef_<cell>`, `lib_views`, `clocked_report`, `originality_report`) compare the committed
copies with them and fail on any difference (planted: one changed character in a copy of
each committed LEF, and of the report). `make update-views` copies them over on purpose.
`tree_clean` compares the work tree with the snapshot `./tests/test.sh` takes before the
build (planted: a changed character of a tracked file in a scratch worktree).

`./tests/test.sh` builds `make ci-build`: everything `make` builds except the full
characterisation at six corners, which CI does not repeat: it checks every committed
Liberty file and view against today's inputs by their stamps (`char_stamps`),
re-characterises a fixed set of cell:corner pairs and compares them byte for byte
(`char_rechar_*`, "Characterisation" below), and re-simulates every cell's checked arc at
every corner (`spot_<corner>`). The same rule holds for the other long runs, which are one `make` target
each and not part of the build: the flop corner table (`make corners`, about 3 CPU hours),
the Monte Carlo (`make mc`, about 3 CPU hours per X1 flop whose inputs changed), the minimum-supply sweep (`make vmin`, about
2 CPU hours) and the gate-twin comparison (`make twins`, about 30 CPU minutes): CI checks
each report's input stamp and re-runs a fixed part of it. Run the long target before a
landing that changes its inputs.
CI wall time on a clean clone with two cores: see "CI time" at the end of this file.

## Use YAFL in your design

YAFL goes into an OpenROAD-flow-scripts (ORFS) design on the `sky130hd` platform with one
include. Your design stays a normal 1.8 V `sky130_fd_sc_hd` design. The flow still buffers
its ports, resizes, builds clock trees, and repairs design rules and timing with kit cells.
The island is a 0.5 V voltage area of YAFL cells. It goes through the same steps with YAFL
cells only: its clock tree from `yafl__clkbuf_*`, and its repair with YAFL buffers.

### 1. Build the kit once

```sh
cd yafl && make -j2        # cells, LEF, Liberty, GDS into build/ (10-20 min on 2 cores)
```

The flow reads the merged views of `make lib-views`: `lib/yafl.lef` (committed),
`build/lib/yafl.gds`, `build/lib/yafl.cdl` (LVS), and `lib/yafl__tt_025C_0v50.lib`
(`lib/yafl__ss_025C_0v50.lib` for the ss corner).

### 2. Write the island in your RTL

Put the YAFL cells in your RTL by name, usually in one module (`aon_island u_aon (...)`).
Synthesis never infers a YAFL cell, because `yafl__*` is `dont_use` for it. The flow checks
the domain crossings before the floorplan and again before routing. If a crossing is wrong,
it stops with a `CROSSING ERROR` line that names the net and the pins.

| from | to | how |
|---|---|---|
| island (0.5 V) | 1.8 V logic | through an up-shifter: `yafl__lsup_*` (X = A) or `yafl__lsupen_*` (X = A & EN) |
| 1.8 V logic | island | into the `A` pin of an isolation clamp, `yafl__isolo_*` (X = A & !SLEEP) or `yafl__isohi_*` (X = A \| SLEEP), with `SLEEP` from the island side |
| a port | island | directly (the level at the port is yours) |

Why 1.8 V enters this way: `sky130_fd_sc_hd` has no cell that shifts 1.8 V down to 0.5 V.
Its `lpflow_lsbuf_lh_hl_isowell_tap` has hvt pfets on its output supply and is
characterised at 1.8 V only. A 1.8 V level on the gate of a 0.5 V cell is within the
devices' 1.8 V rating, and it only drives that cell harder. So the 1.8 V net drives the
clamp's input directly. The clamp holds the island's input while the 1.8 V part is off
and its output floats. The clamps are checked with A floating anywhere in 0..1.8 V.

The down-shift is checked (`checks/downshift.sh`, `downshift_tt`, `downshift_ss`): every
`isolo`/`isohi` on its R+C extraction at 25 °C, VPWR 0.5 V, A at the 1.8 V level with SLEEP
low and high, with the island off (VPWR = 0) and A at 1.8 V, and A swept 0..1.8 V. A
drives gates only, so no source or drain junction of any device is forward-biased by more
than 1 mV (the largest seen is 0.008 mV, tt), and the current of every terminal (VPWR, VGND,
VPB, VNB, and A itself) stays within the leakage bound of `checks/gates_eval.py` (sum of
Ioff over the cell's devices): with A at 1.8 V at most 41.5 of 59.5 pA at tt (isolo_4,
SLEEP high) and 5.8 of 8.4 pA at ss. Planted faults: A on the drain of a pfet (a
pass-device input: 0.94 V forward, 249 µA from A), and 1 Gohm from A to VPWR.
The clamps' Liberty describes the down-shift. The characterisation bench drives A at the
corner's 1.8 V level (`vhv` of `char/plan.py`, the same value as the file's
`voltage_map ("VPWRH", ...)`: 1.80 V at tt and ss, 1.60 V at the slow corners, 1.95 V at
the fast ones), with the 1.8 V slew axis of 0.05-5 ns at every corner. That axis covers a
`sky130_fd_sc_hd` driver: the kit's `default_max_transition` is 1.5 ns in its tt 1.80 V,
ss -40 C 1.60 V and ff -40 C 1.95 V files. Delays run from 50 % of A's own swing, and A's
capacitance is measured at that swing. Each clamp keeps `is_isolation_cell` and the
`isolation_cell_*_pin` attributes, and now also has `is_level_shifter : true;
level_shifter_type : HL;` with `input_voltage_range (1.6, 1.95)` and
`output_voltage_range (0.45, 0.55)`. A has `level_shifter_data_pin : true` and
`input_signal_level : "VPWRH"`. Its `related_power_pin` stays VPWR, because the cell has no
1.8 V pin, and OpenSTA and OpenROAD read this without a warning. `char_hl` checks these
attributes, and that A's tables are on the 1.8 V axis, in every `lib/*.lib` (planted
fault: one `input_signal_level` removed). At tt, `isolo_1`'s A->X at the reference point
(A slew 0.6 ns, 2 fF) is 99.3/109.3 ns rise/fall, with C(A) 1.66/1.79 fF; with A swinging
0..0.5 V at 60 ns it was 187.2/132.8 ns and 1.53/1.65 fF.
So a clamp's A takes 1.8 V signals only: inside the island use the logic gates (a 0.5 V net
on A has 25-100 ns edges, far beyond its 5 ns table, and the resizer stops with RSZ-0090;
`examples/aon_counter` gated its CLR with a clamp before and now uses `yafl__nor2_1`).

**Island logic from RTL.** Set `YAFL_ISLAND_RTL` (files) and `YAFL_ISLAND_TOP` (their top
module), and instantiate that module in your island module by name. Before the flow's own
synthesis, the include maps it onto YAFL cells (`synth/island.tcl`, the tt Liberty), checks
the result (`checks/synth_check.sh`: YAFL cells only), and adds the mapped netlist to
`VERILOG_FILES`; a failure stops the flow with `ISLAND SYNTHESIS ERROR`. Leave that RTL out of
`VERILOG_FILES`. The clamps and up-shifters around it stay in your island module.
`examples/aon_ctrl` does this.

If synthesis puts a kit buffer or inverter between island cells, it becomes
`yafl__buf_1` / `yafl__clkinv_1`. Yosys adds such buffers, e.g. for `assign`. Any other
kit cell in `YAFL_ISLAND_INSTS` is an error.

### 3. Add one include and a few variables to your config.mk

This is `examples/aon_counter/config.mk`:

```make
YAFL_EX := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export DESIGN_NAME   = aon_counter
export PLATFORM      = sky130hd
export VERILOG_FILES = $(YAFL_EX)/aon_counter.v
export SDC_FILE      = $(YAFL_EX)/constraint.sdc
export IO_CONSTRAINTS = $(YAFL_EX)/io.tcl
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.55

export YAFL_ISLAND_INSTS  = u_aon.*
export YAFL_ISLAND_CLOCKS = clkl
export YAFL_ISLAND_UTIL   = 0.5
include $(YAFL_EX)/../../flow/yafl.mk
```

Then run ORFS as usual:

```sh
make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/config.mk
```

The results land in `results/sky130hd/<design>/base/`. The examples here run through
`flow/run.sh examples/<name>/config.mk`, which is a serial ORFS make with `NUM_CORES=2`,
one stage at a time, into `build/examples/<name>/`.

| variable | default | what |
|---|---|---|
| `YAFL_ISLAND_RTL`, `YAFL_ISLAND_TOP` | (none) | island logic as RTL, mapped onto YAFL cells by the include (above) |
| `YAFL_ISLAND_DONT_USE` | (none) | cells the island synthesis leaves out |
| `YAFL_ISLAND_INSTS` | (none) | glob patterns of the island's flat instance names. Every YAFL cell except the up-shifters is in the island anyway; the pattern catches kit cells that would sit there |
| `YAFL_ISLAND_CLOCKS` | every clock whose source net reaches island cells only | SDC names of the island's clocks; their trees are built from YAFL clock buffers. A clock that reaches both domains stops the flow with `CLOCK ERROR`: give the island its own clock |
| `YAFL_ISLAND_UTIL` or `YAFL_ISLAND_ROWS` | 0.5 or (none) | height of the island band: from the island cells' area at this utilisation, or a row count (one more row when needed, so that the shifter row is an MX row) |
| `YAFL_VDD`, `YAFL_VDDL`, `YAFL_VSS` | `VPWR`, `VPWR_L`, `VGND` | supply nets and pins of the 1.8 V part, the island, and the shared ground |
| `YAFL_ISLAND_SLEW_MARGIN` | 20 | slew margin (%) of the island's repair passes (the flow's `SLEW_MARGIN` when larger) |
| `YAFL_CTS_BUF_LIST`, `YAFL_CTS_ROOT_BUF` | `yafl__clkbuf_{1,2,4,8}`, `yafl__clkbuf_8` | the island's clock-tree cells |
| `YAFL_M4_PITCH`, `YAFL_M4_CORE_OFFSET`, `YAFL_M4_LOW_OFFSET`, `YAFL_M4_GND_OFFSET` | 27.14, 13.57, 6.9, 20.0 | the met4 stripes of the two grids |
| `YAFL_USER_<HOOK>_TCL` | (none) | your own `PRE_/POST_` hook; it runs after ours. A hook you set before the include is moved here for you |

In the SDC, make the island's clocks and the 1.8 V clocks asynchronous
(`set_clock_groups -asynchronous`), and synchronise what crosses. The island is the top
band of the core, so put its ports on the top edge with `IO_CONSTRAINTS`.

### What the include does

- **Views:** it adds the LEF, the tt Liberty and the GDS of every YAFL cell.
  `YAFL_CDL_FILES` lists the cells' CDLs (written from the topology) for LVS.
- **Corners:** the flow's STA has two corners (ORFS `CORNERS = tt ss`): tt, and ss for the
  island with the 1.8 V part at tt, as the sign-off times it. The resizer then repairs the
  island for both; with tt alone, `aon_ctrl` had 15 max_transition violations at ss (some
  gates' slews grow 6x from tt to ss, their limit 3.6x).
- **Floorplan** (`post_floorplan.tcl`, `tapcell.tcl`): the island is region and group
  `LOW`, a band of full-width rows at the top of the core. One empty row lies below it,
  and below that the up-shifter row. The empty row keeps the nwells of the two domains
  apart. It also gives each PDN grid its own ground rail: two grids that share a rail
  leave it to neither (PDN-0179). The up-shifters sit `FIRM` side by side in their row,
  centred, with a tap before every two and one at the end. Their VDDL met2 bars abut
  into one rail. The platform's taps in that row give way only inside the shifters'
  span. Outside it they also serve the row below, which shares their nwell: with the
  whole row's taps removed, Magic found LU.3 (pdiff more than 15 um from an ntap) in the
  `wake` example. The rest of the shifter row takes ordinary 1.8 V cells. The rows are
  rebuilt at full width, with R0 and MX alternating from the bottom.
- **Power** (`pdn.tcl`, `post_pdn.tcl`): there are two grids, each with met1 rails and met4
  stripes. `YAFL_VDD` covers the 1.8 V rows and `YAFL_VDDL` the island. `YAFL_VSS` is
  shared, and its stripes are bridged across the empty row. pdngen does not connect pins
  of core cells. So a post-PDN step ties the up-shifters' VDDL rail to every island
  stripe above it, with a met2 bridge and a met2-met3-met4 stack at each stripe.
- **The 1.8 V part:** it runs the normal ORFS steps with kit cells only, because
  `yafl__*` is `dont_use` for them. These steps are port buffering, `repair_design`, CTS,
  `repair_timing` (setup and hold) and the post-global-route repair.
- **The island:** each island step runs with every kit cell `dont_use` and every 1.8 V
  net and cell `dont_touch` (`yafl_island_pass` in `flow/scripts/yafl.tcl`). The cells
  these steps add join the island and are legalised into it.
  - after the flow's `repair_design`: `repair_design` with YAFL buffers (`post_resize.tcl`);
  - after detailed placement: TritonCTS on `YAFL_ISLAND_CLOCKS` with `YAFL_CTS_BUF_LIST`
    (`post_detail_place.tcl`). These clocks are then hidden from the flow's CTS
    (`pre_cts.tcl`). TritonCTS keeps state between two calls in one process, and a second
    call stopped with CTS-0065, so the island's tree is built one step earlier, in its own
    process. Its dummy loads are renamed `yafl_clkload*`, because the flow's CTS starts
    again at `clkload0`;
  - after CTS: the island clocks come back, propagated (`post_cts.tcl`). Then
    `repair_design` and `repair_timing` run, setup and hold, with YAFL buffers as delay
    cells;
  - after global route: the same on global-route parasitics (`post_grt.tcl`), as the flow
    does for the 1.8 V part, and the changed nets are routed again. On placement estimates
    alone, island nets of `aon_ctrl` exceeded their slew limit once routed (one at tt, two at ss).

  These passes repair slews with a 20 % margin (`YAFL_ISLAND_SLEW_MARGIN`): routed island
  slews came out up to 12 % above the global-route estimate at ss.
  During these passes the up-shifters are free too, because a `dont_touch` load stops the
  resizer from buffering an island net that also feeds other loads (RSZ-3006 in `aon_ctrl`).
  Their masters stay `dont_use` and their placement `FIRM`; a pass that changed a shifter's
  master, place or orientation stops the flow.
- **dont_touch, and why:** OpenROAD's resizer and TritonCTS take one cell list for the
  whole design. So while the flow's kit steps run, the island's cells and nets are
  `dont_touch`; otherwise gate cloning, buffer removal or port buffering would put kit
  cells on them. While an island step runs, everything else is `dont_touch`. The
  up-shifters are always `dont_touch`, because they sit `FIRM` in their row with abutting
  VDDL bars and must not be resized or moved. No other cell or net is `dont_touch`, and
  after the last repair step (`pre_final.tcl`) only the up-shifters keep it.
- **Checks in the flow** (`pre_grt.tcl`, `pre_final.tcl`): every island cell is in the
  band, and nothing else is, except taps and fillers. The crossings are checked again.
  The fillers in the band join the island.
- `ENABLE_DPO = 0`, because `improve_placement` broke the site alignment of region
  members (DPL-0033).

Limits of this version:
- The island is one full-width band at the top of the core.
- All up-shifters sit in one row, so the core must be wide enough for them: 6.44 um per
  `lsup_1` plus a tap per two. The flow says so if they do not fit.
- The PDN uses met1 and met4 only.

### Sign-off

`flow/signoff.sh NAME KIND [VARIANT]` checks a run of `examples/NAME`.
`flow/signoff.sh path/to/config.mk KIND` checks your own design after an ORFS run. It
uses `WORK_HOME` (default: the current folder), writes its reports under
`WORK_HOME/yafl_signoff/`, and takes the bench for `gls` from `tb.v` beside the config.
Exit 0 means pass, 1 a fault found, 2 a tool failure. The check scripts are the block's (`block/scripts/*.tcl`,
`checks/drc_klayout.sh`), called on this run.

| kind | what must hold |
|---|---|
| `drc_magic` | Magic `drc(full)` of the flattened merged GDS: 0 errors |
| `drc_klayout` | the PDK deck `sky130A_mr.drc` (feol, beol, offgrid): 0 items |
| `lvs` | Magic extraction against `write_cdl` of the final odb (kit spice + our CDLs): circuits match uniquely, the three supplies separate pins on both sides |
| `domains` | every supply pin on the net its master and place ask for; no kit cell in the band (`flow/scripts/domains.tcl`) |
| `gls` | Icarus on the powered routed netlist with `examples/NAME/tb.v`: `GLS PASS` |
| `limits_tt`, `limits_ss` | OpenSTA, final odb + SPEF, propagated clocks; the island with our Liberty of the corner, the 1.8 V part with the kit's tt: no max_transition or max_capacitance violation |
| `timing_tt`, `timing_ss` | the same STA: setup and hold met, worst slack >= 0 (`flow/scripts/timing.tcl`) |
| `path_tt`, `path_ss` | ngspice at the corner, 0.5 V, of the island's worst statically sensitizable path (of OpenSTA's 50 worst) against Icarus on the same cells: the same capture bits, full levels (`flow/path_deck.py`, `block/scripts/chain_check.sh`); it prints OpenSTA's and ngspice's arrival at the capture D. CI runs `path_tt` |

Planted faults, each of which must be caught:
- `fault_timing`: every clock period set to 0.1 ns;
- `fault_domains`: an island flop on the 1.8 V supply;
- `fault_gls_vddl`: an up-shifter's VDDL on ground;
- `fault_lvs_short`: the two supplies shorted in met4;
- `fault_crossing_ls`, `fault_crossing_iso`: the example's RTL with a bit leaving the
  island without its up-shifter, and with 1.8 V bits entering at a flop's D. The flow must
  stop with `CROSSING ERROR`;
- `fault_crossing_clock`: the island on the 1.8 V clock. The flow must stop with
  `CLOCK ERROR`;
- `fault_island_synth` (`aon_ctrl`): every flop `dont_use` for the island synthesis. The flow
  must stop with `ISLAND SYNTHESIS ERROR`;
- `fault_path` (`aon_ctrl`): the first side input of the path deck at the other level;
- `fault_island_shifter` (`aon_ctrl`): an island repair pass that resizes an up-shifter. The
  pass must stop.

To add a design to CI here, copy `examples/aon_counter/` (config, SDC, IO file, `tb.v`),
and add it to `EXAMPLE_RUNS` in `mk/example.mk` and to `tests/checks.d/example.sh`.

### The examples

**`examples/aon_counter`.** The island (0.5 V, clock `CLKL`) holds:
- an 8-bit Johnson counter: `yafl__tspc17v1_1` flops, with feedback through
  `yafl__clkinv_1` and a `yafl__isolo_1` that clears the counter while `CLR` is high;
- 4 capture flops, which take `CFG` from 1.8 V kit flops through `yafl__isolo_1` clamps
  (`SLEEP = ISO`);
- 12 `yafl__lsup_1` that feed the 1.8 V logic.

The 1.8 V logic (clock `CLK`) registers `CFG`, synchronises the 12 shifted bits, counts
the changes of Johnson bit 0, and drives `JOUT`, `COUT` and `CNT`. The bench checks all
three against a model over 49 `CLKL` cycles, with `ISO` clamping part of the time.
`variants.txt` adds the variant `names`, whose supplies are `VDD`/`VDDL`/`VSS`.

Result (base, 2 cores): die 85 x 85 um. The island has 4 rows of 82 um, and the flow adds
3 `yafl__clkbuf_8` clock buffers, one `yafl__clkinv_8` dummy load and one `yafl__clkbuf_1`
hold buffer there. The 1.8 V part has 36 `dfrtp_1`, a clock tree of 5 `clkbuf_8`, 25
port buffers and one hold buffer. WNS 0, detailed route 0 violations.

**`examples/wake`.** This one covers what `aon_counter` does not. A 1.8 V 16-bit LFSR's
top bit enters a 3-row island through `yafl__isohi_1`. Two `yafl__tspc17v2_1` flops and
a `yafl__buf_2` follow. The bit then goes back through a `yafl__lsupen_1`, whose EN is
the slow control `WEN`, and a two-flop synchroniser to `WAKE`. The shifter's EN-to-X arc
takes 27 ns. An earlier version drove EN from the 8 ns clock's reset and failed
`timing_tt` by 19 ns. The
shifter row holds one shifter, and 1.8 V cells fill the rest of it. The die is given
(`DIE_AREA`/`CORE_AREA`, 80 x 80 um), and the band as `YAFL_ISLAND_ROWS`. The config has
no `YAFL_ISLAND_CLOCKS`: the flow finds the island's clock itself.

**`examples/aon_ctrl`.** The always-on controller (`block/rtl/yafl_aon_ctrl.v`:
24-bit wake-up timer, programmable compare, four-state FSM, synchronous reset) as RTL in the
island, mapped by the include (`YAFL_ISLAND_RTL`), with a real clock tree from TritonCTS and
timing repair in the island. Its 1.8 V inputs (compare, enable, prescale, ack) are registered
in 1.8 V flops and enter through 28 `yafl__isolo_1`; its four outputs leave through
`yafl__lsup_1`. The 1.8 V part synchronises them, acknowledges each wake-up, and counts
wake-ups and heartbeat ticks. The bench checks all outputs against the controller's own RTL
over 414 island cycles. The island clock is 32.768 kHz in the SDC. `make
example-report-aon_ctrl` writes `reports/aon_ctrl.md`: sign-off, cells in the band (yafl
cells only, but kit taps and fillers), area (die 103 x 103 um at `CORE_UTILIZATION` 40, which
shortens the island's wires against 25: 3 % faster at tt, 7 % at ss), and the island clock
from OpenSTA: 0.273 MHz at tt and 0.072 MHz at ss, 54.3 % setup slack at 32.768 kHz ss. The
`path_tt` / `path_ss` checks put its critical path into ngspice (OpenSTA's two worst paths
need two inputs of one gate to move at once, so the third is simulated): OpenSTA's period
is 8.6 % (tt) and 5.3 % (ss) shorter than with ngspice's arrivals, which leave 52.4 % of
the 32.768 kHz period at ss. The 20-80 % slews agree; the Liberty tables hold for the
linear input ramps they were made with, not for real 0.5 V edges with their slow tails
(`reports/unmet.md`). One ORFS run of 2 min (NUM_CORES=2); its 10 checks and 3 planted
faults about 2 min.

Every sign-off check passes on the four runs, and every planted fault is caught.
Worst setup and hold slack at tt and ss are 8.04 and 0.16 ns for aon_counter (10 ns
clock) and 6.86 and 0.44 ns for wake (8 ns). The island's 4 us and 30 us clocks have far
more. Each flow takes 55-105 s, and the 34 checks about 4.5-6.5 min with one job (most
of it the three flows). `make example` makes the runs, and `tests/checks.d/example.sh` lists the
checks for CI.

## Layout of the repository

| folder | what |
|---|---|
| `gen/yafl.tcl` | the cell template (rails, wells, implant strips, pad and routing rows, all as named rules) and the drawing primitives (gencell FETs, chains, pads, straps, met1 rows) |
| `gen/<topology>.tcl` | one procedure per topology, drive as a parameter, with `_defaults` / `_check` / `_draw` as in the PDK's device generators |
| `gen/build.tcl` | Magic batch driver |
| `lib/` | Liberty per corner (`yafl__<corner>.lib`), and `yafl.lef`, the merged LEF of every cell (`make lib-views`) |
| `cells/<cell>/` | per cell: the CDL written from the topology (`.cdl`), the generator call (`.tcl`), the Verilog model (`.v`), the committed LEF (`.lef`, written by Magic) |
| `checks/` | DRC (Magic, KLayout), abutment layouts, extraction, LVS, the pattern bench, fault planting, `check.sh` (every named check) |
| `block/` | routed blocks (ORFS sky130hd, two voltage domains): RTL, configs, flow hooks, sign-off; see `block/README.md` |
| `flow/` | the integration path for your own ORFS design: `flow/yafl.mk` and its hooks, `flow/signoff.sh` (section "Use YAFL in your design") |
| `examples/` | three designs taken through `flow/` by CI: `aon_counter`, `wake`, `aon_ctrl` |
| `synth/` | island synthesis onto yafl cells only (`synth/island.tcl`) |
| `wip/` | cells drawn and checked that wait for their characterisation and tables (`wip/README.md`: TSPC18, the reset/set flops) |
| `docs/` | reconstruction notes (`docs/tspc18_tspc24.md`) |
| `tests/` | the runner (`run.sh`), the list of checks (`checks.sh`), the test command (`test.sh`); `tests/cases/` holds our own patterns and benches |

Nothing generated is committed: GDS, `.mag`, extraction and simulation output all stay in
`build/` (git-ignored). The LEF is regenerated by `make` and copied next to the sources;
the `lef_*` check fails if the committed copy is stale.

## Cells

| cell | function | sites | area (um²) | clocked/total | clk-to-Q rise/fall, R+C extraction, 0.5 V tt (ss), 60 (200) ns slew (datasheets, `make char`) |
|---|---|---|---|---|---|
| `yafl__tspc17v2_1` | TSPC17-V2 D flop, X1 | 21 | 26.28 | 5/17 | 146.1/191.9 ns (701.6/574.7 ns), 2 fF |
| `yafl__tspc17v2_2` | TSPC17-V2 D flop, X2 | 22 | 27.53 | 5/17 | 115.8/173.6 ns (383.8/467 ns), 4 fF |
| `yafl__tspc17v2_4` | TSPC17-V2 D flop, X4 | 23 | 28.78 | 5/17 | 133.9/184.1 ns (440.9/481.1 ns), 8 fF |
| `yafl__tspc17v1_1` | TSPC17-V1 D flop, X1 | 26 | 32.53 | 4/17 | 108.1/224.9 ns (356.9/707 ns), 2 fF |
| `yafl__tspc17v1_2` | TSPC17-V1 D flop, X2 | 28 | 35.03 | 4/17 | 119.7/212.9 ns (390.8/614.5 ns), 4 fF |
| `yafl__tspc17v1_4` | TSPC17-V1 D flop, X4 | 29 | 36.28 | 4/17 | 138.9/225.4 ns (450.2/633.2 ns), 8 fF |
| `yafl__tgl24_1` | TGL24 transmission-gate master-slave flop (baseline), X1 | 24 | 30.03 | 12/24 | see `reports/char_compare.md` |
| `yafl__tgl24_2` | TGL24, X2 | 25 | 31.28 | 12/24 | see `reports/char_compare.md` |

The flops are drawn by one generator, `gen/tspc17.tcl`, from shared blocks: the master
(V1 or V2), and the slave with its output stage, which scales with drive. The pattern clock
is 250 kHz (4 us) at tt and ss. The clocked-transistor table `reports/clocked.md` is counted
from the CDLs, with the kit's `dfxtp_1` beside them (12/24).

Reference: `sky130_fd_sc_hd__dfxtp_1` is 16 sites, 20.02 um², 24 devices, and at 0.5 V
(tt, 25 °C, kit netlist) takes about 3.4 us from clock to Q.

**Drive.** The X2 and X4 cells drive twice and four times the X1 load (4 and 8 fF against
2 fF). Only M11 and the output stage grow with drive (V2 X2/X4 also take M12/M13 at L=0.25:
a longer lvt is stronger); the master and the clock load stay X1's. At tt, V2 X2/X4 are at
or below X1's clk-to-Q; V1 X2 is 11 % slower on the rising Q and V1 X4 28 % (138.9 against
108.1 ns), so V1's drives are not within the 20 % rule yet (open work: M11 and the output of V1 X2/X4 were sized for the earlier V1).
Every drive is checked at every corner like X1 (`reports/corners.md`).

### Up-shifters (0.5 V island -> 1.8 V row)

| cell | function | sites | area (um²) | devices | A->X rise/fall, R+C, VDDL 0.5 V, tt (ss) | VDDL min tt (ss) |
|---|---|---|---|---|---|---|
| `yafl__lsup_1` | X = A, X1 | 14 | 17.52 | 12 | 59/80 ns (133/605 ns), 5 fF | 0.35 (0.475) V |
| `yafl__lsup_2` | X = A, X2 | 15 | 18.77 | 14 | 59/80 ns (133/606 ns), 10 fF | 0.35 (0.475) V |
| `yafl__lsup_4` | X = A, X4 | 17 | 21.27 | 18 | 60/81 ns (133/607 ns), 20 fF | 0.35 (0.475) V |
| `yafl__lsupen_1` | X = A & EN, X1 | 17 | 21.27 | 14 | 61/82 ns (137/620 ns), 5 fF | 0.35 (0.475) V |
| `yafl__lsupen_2` | X = A & EN, X2 | 18 | 22.52 | 16 | 61/82 ns (137/621 ns), 10 fF | 0.35 (0.475) V |
| `yafl__lsupen_4` | X = A & EN, X4 | 19 | 23.77 | 20 | 61/82 ns (137/622 ns), 20 fF | 0.35 (0.475) V |

Single height, against the kit's double-height `lpflow_lsbuf_lh_isowell_tap_1` (35.03 um², no
output below VDDL = 0.9 V). A diode-mirror shifter (`gen/lsup.tcl`): the input nfets only
ever pull against diode-connected pfets, never a cross-coupled pull-up; static current
below 0.3 nA in every steady state (tt). The second input nfet is source-driven (gate VDDL,
source A), so there is no VDDL pfet, no VDDL nwell and no VDDL tap; VDDL enters on a
full-width met2 bar at y 0.34-0.68 um that side-by-side shifters share. Delays are with A
driven by an island drive-1 stage, which limits the ss fall. VDDL min: lowest VDDL of a
0.5-0.15 V sweep still giving the 5 % swing within a 2 us half period. Datasheet, circuit
and figures: `cells/yafl__lsup_1/README.md`.

### 0.5 V buffers and isolation clamps (island rows)

| cell | function | sites | area (um²) | devices |
|---|---|---|---|---|
| `yafl__clkinv_{1,2,4,8}` | clock inverter Y=!A, tplh/tphl 1.15 (tt) | 3/4/6/10 | 3.75/5.00/7.51/12.51 | 2/4/8/16 |
| `yafl__clkbuf_{1,2,4,8}` | clock buffer X=A, tplh/tphl 0.88-0.92 (tt) | 5/6/9/15 | 6.26/7.51/11.26/18.77 | 4/6/12/24 |
| `yafl__buf_{1,2,4,8}` | buffer X=A | 5/6/8/13 | 6.26/7.51/10.01/16.27 | 4/6/10/20 |
| `yafl__isohi_{1,2,4}` | clamp-1 X=A\|SLEEP (kit inputiso1p_1: 6.26 um²) | 6/7/9 | 7.51/8.76/11.26 | 6/8/12 |
| `yafl__isolo_{1,2,4}` | clamp-0 X=A&!SLEEP (kit inputiso0p_1: 7.51 um²) | 7/8/10 | 8.76/10.01/12.51 | 8/10/14 |

Every finger is nfet_01v8_lvt 0.42/0.15 with pfet_01v8 0.84/0.15 (equal current at 0.5 V
tt). With SLEEP active the clamps hold X while A floats anywhere in 0..1.8 V (tested through
1 Gohm), at leakage current only. Checks: `tests/checks.d/gates.sh` (truth table against the
model, delays, static-current bound from per-corner Ioff, clock balance, the float test, and
pin access: every signal pin keeps an li track point where an li-met1 via fits).

### 0.5 V logic gates

| cell | function | sites (kit twin) | area (um²) | devices |
|---|---|---|---|---|
| `yafl__inv_{1,2,4}` | logic inverter Y=!A (the clkinv topology; synthesis maps logic here, CTS uses clkinv) | 3/4/6 (3/3/5) | 3.75/5.00/7.51 | 2/4/8 |
| `yafl__nand2_{1,2,4}` | Y=!(A&B) | 4/6/10 (3/5/9) | 5.00/7.51/12.51 | 4/8/16 |
| `yafl__nor2_{1,2,4}` | Y=!(A\|B) | 4/6/10 (3/5/9) | 5.00/7.51/12.51 | 4/8/16 |
| `yafl__nand3_1`, `yafl__nor3_1` | 3-input NAND, NOR | 5 (4) | 6.26 | 6 |
| `yafl__and2_1`, `yafl__or2_1` | NAND2/NOR2 + output inverter | 6 (5) | 7.51 | 6 |
| `yafl__a21oi_1`, `yafl__o21ai_1` | Y=!((A1&A2)\|B1), Y=!((A1\|A2)&B1) | 5 (4) | 6.26 | 6 |
| `yafl__a22oi_1`, `yafl__o22ai_1` | Y=!((A1&A2)\|(B1&B2)), Y=!((A1\|A2)&(B1\|B2)) | 7 (6, 5) | 8.76 | 8 |
| `yafl__xor2_1`, `yafl__xnor2_1` | X=A^B (a21oi of A, B and NOR2(A,B)), Y=!(A^B) (o21ai with NAND2) | 8 (7) | 10.01 | 10 |
| `yafl__mux2_1` | X = S ? A1 : A0 (S inverter, a22oi-style stage, output inverter) | 11 (9) | 13.76 | 12 |
| `yafl__tiehi_1`, `yafl__tielo_1` | constant 1 / 0 through a device channel (no gate on a rail) | 3 (conb_1: 3, both) | 3.75 | 2 |

One topology procedure each (`gen/nand.tcl`, `gen/nor.tcl`, `gen/aoi.tcl`, `gen/xor.tcl`,
`gen/mux2.tcl`, `gen/tie.tcl`), drive as a parameter, the same template and unit fingers as
the buffers (nfet_01v8_lvt 0.42/0.15, pfet_01v8 0.84/0.15); series stacks keep the unit
finger. Fully static, no pass devices or transmission gates (a pass device loses a threshold
at 0.5 V). Why the site counts: every pfet gate must stay 0.56 um inside the cell (the hvtp
corner squares of the template plus hvtp.4), and two neighbouring gate stripes 0.44 apart
cannot both carry a pad, so four independent gates need a diffusion break. Every gate has the
checks every cell has, its truth table on the extraction at tt and ss (`guard_func_*`), router
access to its pins, Liberty at every corner, and a comparison with its kit twin in the same
fanout-of-4 bench: `reports/gates_twins.md` (`make twins`, checks/twin_deck.py). There, at tt
25 °C, the kit's gates take 1-9 us and ours 60-290 ns; the targets not met yet are rows of
`reports/unmet.md`. ha/fa: the island synthesis (`synth/island.tcl`) maps adders onto
XOR/AND-OR gates, so no ha/fa cell is drawn.

### TSPC17-V2, reconstructed from the text

The paper (`../shared/seeds/tspc17-ranasinghe-gerez.txt`) has no figures here, so the
circuit is rebuilt from Section III's description:

- M1 (D) and M2 (CLK) are series pfets that pull SP up while D=0 and CLK=0; M4 (LKP)
  and M5 (D) pull SP down while D=1 (LKP is high during CLK=0).
- M7 (CLK) precharges LKP while CLK=0, M8 (SP) and M10 (CLK) in series discharge it
  at the rising edge. M3 (LKP) keeps SP high and M6 (SP) keeps LKP high in the
  positive phase.
- In V2, M9 (CLK) is a second pull-down to the M4/M5 node, so "M9 → M4 → M6" is the
  hold path. That is five clocked gates: M2, M7, M9, M10 and M13.
- The slave (M11–M15) makes QB = not LKP while CLK=1. M11 (LKP) pulls up; M12 (LKP)
  and M13 (CLK) pull down in series. M15 (Q) keeps QB low, blocked by M12 when LKP=0.
  M14 (Q) keeps QB high.
- M16/M17 drive Q.

With a single clocked slave device, a fully contention-free static keeper is not
possible, so M14 is a ratioed keeper (long L) that the M12/M13 stack overpowers.

**Sizing for SKY130 at 0.5 V.** Every size comes from one table in
`gen/tspc17.tcl`, checked on the extracted layout at 15 corners (tt, ss, ff, sf, fs at
-40, 25 and 125 °C; `make corners`, `reports/corners.md`). What decides the sizes:

- SKY130's lvt nfet is weakest at L=0.15 (reverse short-channel effect): against L=0.5 it
  is 5x weaker at tt 25 °C, 15x at ss 25 °C, 50x at ss -40 °C and 80x at fs -40 °C, but
  about as strong at sf. A W ratio alone (the paper's "M4 about 2/3 of M8") loses the
  M8/M10 against M4/M9 race at the rising edge; the ratio is set by length.
- The pfet_01v8 at 0.5 V is deep in subthreshold: a 0.42/0.15 device gives 20 nA at tt
  25 °C, 160 pA at ss -40 °C and 42 pA at sf -40 °C, where the lvt nfet beside it gives
  150 nA (3600x). Every node a pfet must charge (LKP through M7, SP through M1/M2) limits
  the cold corners.
- The races depend on the edge rate (1 % of the period in the corner bench). A sizing that
  passed at 10 kHz and at 2 MHz lost the rising-edge race at 250 kHz, so the corner checks
  run every clock of the ladder up to the target, never a search.

| devices (V2) | W/L (um) | role |
|---|---|---|
| M9 | 0.42/1.5 | weak hold device (clocked): 1.5 is the shortest that holds the race at sf -40 °C with the wide M1 (at L=2 it was 60 % of the clocked gate area) |
| M8 | 0.55/0.5 | evaluate LKP |
| M10 | 0.42/0.5 (X2/X4 0.55/0.5) | evaluate LKP (clocked: no wider than the race needs) |
| M6, M7 | 0.5/0.15 | keep / precharge LKP: at 0.42 the precharge misses the ss targets (ss 25 °C 200 kHz); at 0.63 it overlaps the falling CLK edge while M13 still conducts, and the slave loses its 0 at ff 125 °C |
| M14 | 0.42/0.5 | weak keeper |
| M1 | 1.68/0.15 (two fingers) | D pull-up: wide, so that the clocked M2 gets nearly all of VPWR at sf -40 °C |
| M2 | 0.84/0.15 | clocked SP pull-up, kept at one finger (clock load) |
| M5 | 0.42/0.35 | D pull-down: with D=1 it must pull SP down against the off two-finger M1 (28 nA at fs 125 °C) |
| M12, M17 | 0.42/0.25 | slave and output nfets at L=0.25 (stronger lvt): win back the clk-to-Q the narrow M10 costs |

The study behind this sizing, its clock-load and area limits: `docs/tspc17_clockload.md`.

TSPC17-V2 X1/X2/X4 meet the corner targets at all 15 corners on the full clock ladder of
`make corners`: tt 25 °C at 2 MHz, ss 25 °C at 500 kHz, ss -40 °C at 20 kHz, and sf -40 °C,
where the earlier sizing worked at no clock, at 10 kHz. What made sf -40 °C: SP has to rise
through M1/M2 within a quarter period there, and the wide two-finger M1 gives the clocked
M2 nearly all of VPWR (`docs/tspc17_clockload.md`).
The kit's dfxtp_1 in the same bench reaches its target at 8 of 15 corners and works at no clock
at tt -40, ss -40, sf -40, sf 25 and fs -40 °C (hvt pfets).
Every corner and clock: `reports/corners.md`; what is not met: `reports/unmet.md`.

**TSPC17-V1.** It differs in M9. M9 is gated by LKP and joins the M4/M5 node to the
M8/M10 node, so the hold path is "M10 → M9 → M4 → M6" and four gates are clocked (M2, M7,
M10, M13). M9's length (L=2) makes the SP side of the race weak at no cost in clock load,
and M8 is a wide two-finger device (0.84/0.35); M10/M13 are 0.42/0.25, M4/M5, M15 and M17
L=0.5, M12 L=0.35. This adds a path LKP → M8 → LN → M9 → SN → M5 while a 1 is captured,
which at sf -40 °C holds LKP low against the precharge (no V1 sizing found works there).
M6/M7 at 0.5 would lift ss 25 °C from 200 kHz to 500 kHz, but the wider M6 brings its LKP
li 0.03 um from V1's SP jumper (li.3): a layout change for the next step.

### Device rules

Only `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8` are used on the 0.5 V
side. **lvt nfets are drawn at W >= 0.42 um.** The user asked for 0.36 um, but the kit
forbids it: Magic DRC flags lvt below 0.42 (diff/tap.2, the 0.36 exception covers only the
kit's special sc devices), and the lvt models have no bin below 0.42. The generator refuses
smaller lvt widths.

### Implant strips (why they look as they do)

No kit hd cell uses lvtn, and every kit cell carries hvtp from y=1.25 up to the VPWR line.
Our cells therefore carry:

- **lvtn:** a full-width strip equal to the nsdm strip (y -0.19..1.015). It overlaps the
  next row like nsdm does, so that lvt cells on diagonal neighbours share an edge.
  Neither deck checks lvtn-to-gate spacing. The strip edge ends 0.045 um from the gates
  of kit cells in the flipped row below. We note this; it is not waived.
- **hvtp:** a strip straddling the VPWR line (y 2.53..2.91), plus 0.38 um squares in both
  top corners. Without them, kit hvtp around our cells meets at corners or 0.19 um steps,
  which KLayout flags (hvtp.1/.2). Our non-hvt pfet gates stay 0.18 um from these
  shapes (pfet diffusion top at 2.35, first/last pfet gate 0.56 um from the cell edge).

## Characterisation, Liberty and the comparison with dfxtp_1

`char/` characterises every cell with our own ngspice benches on the R+C extraction, one
session per cell and corner, at six corners (`char/plan.py`):

| Liberty file | models, temperature | island supply (and VDDL) | 1.8 V row (up-shifters' VPWR) | for |
|---|---|---|---|---|
| `lib/yafl__tt_025C_0v50.lib` | tt, 25 °C | 0.50 V | 1.80 V | typical |
| `lib/yafl__ss_025C_0v50.lib` | ss, 25 °C | 0.50 V | 1.80 V | slow, nominal supply |
| `lib/yafl__ss_n40C_0v45.lib` | ss, -40 °C | 0.45 V | 1.60 V | setup, cold |
| `lib/yafl__ss_125C_0v45.lib` | ss, 125 °C | 0.45 V | 1.60 V | setup, hot |
| `lib/yafl__ff_n40C_0v55.lib` | ff, -40 °C | 0.55 V | 1.95 V | hold, cold |
| `lib/yafl__ff_125C_0v55.lib` | ff, 125 °C | 0.55 V | 1.95 V | hold, hot |

The up-shifters' supplies pair as the kit's own corners do (ss 1.60 V, tt 1.80 V, ff
1.95 V: `sky130_fd_sc_hd__ss_n40C_1v60`, `ff_n40C_1v95`). Each corner's slew axis scales
tt's by the speed of our own inverter there (measured: 20-80 % fall of a clkinv_1 chain,
84 ns at tt, 39 us at ss -40 °C 0.45 V, 2.2 ns at ff 125 °C). It also writes
`cells/<cell>/<cell>.specify.v` (Verilog with specify and $setuphold; min:typ:max = fastest
corner : tt : slowest corner) and `cells/<cell>/datasheet.md`.

**A cell the benches cannot characterise at a corner** is not hidden: its Liberty file
carries a stamped line `/* not characterised here: <cell> ... : <reason> */` instead of
the cell, its datasheet says so, and `reports/unmet.md` lists it (target: none missing).

**Stamps and CI.** Every Liberty cell group, every Liberty file, datasheet and timing view,
and `reports/char_compare.md` carry the sha256 of the inputs that made them (the cell's
R+C netlist, CDL and Verilog model, the model library, the options, the characteriser's
code: `char/stamp.py`). `make` (all) re-runs only what changed (make's dependencies; an
extraction that comes out the same keeps its file, so a rebuilt layout that did not change
re-runs nothing). CI does not re-run the whole characterisation:

- `char_stamps` recomputes every stamp from today's files and fails on any stale view;
- `char_rechar_<cell>_<corner>` re-characterises a fixed set of cell:corner pairs and
  compares each regenerated Liberty group byte for byte with the committed one: every
  bench kind at the corner hardest for it (`yafl__tspc17v2_1` at ss -40 °C, `yafl__inv_4`
  at ss 125 °C, `yafl__nand2_1` at tt, `yafl__isolo_1` at ss -40 °C, `yafl__lsupen_1` at ff
  125 °C, `yafl__tiehi_1` at tt; `tests/checks.d/char.sh`); `char_resim_<cell>_<corner>`
  re-simulates each pair's checked arc halfway between table indices (within 10 %;
  `yafl__inv_4` at ss 125 °C is a listed miss, its row in `reports/unmet.md`);
- `spot_<corner>` re-simulates every cell's checked arc at that point alone, without a full
  characterisation, against the committed file of each corner (`char/check.sh spot`;
  `spot_ss_125C` is a listed miss); its planted fault halves every cell's delay tables in a
  copy of the tt file and every cell must fail;
- `char_sta_<corner>`: OpenSTA and OpenROAD read each file without a warning and time a
  path through every cell; each check has a planted fault (`fault_char_*`);
- `char_pdf`: every output pin of every cell in every `lib/*.lib` has a
  `power_down_function` that names its cell's primary supplies, in the kit's form:
  `"(!VPWR + VGND)"`, and `"(!VDDL + !VPWR + VGND)"` for an up-shifter (planted fault:
  one removed);
- `char_mpw`: every clock pin has one `min_pulse_width` timing group (high pulse as
  rise_constraint, low as fall_constraint, per CLK slew, by the 10 % clk-to-Q degradation
  rule, as the kit's dfxtp) with positive widths (planted fault: the group turned into
  another timing type);
- `char_hl`: every isolation clamp is the HL down-shift into the island. It has
  `is_level_shifter`, `level_shifter_type : HL` and the voltage ranges of `char/plan.py`.
  Its data pin has `level_shifter_data_pin` and `input_signal_level : "VPWRH"` (a
  `voltage_map` at the corner's 1.8 V level), and its arcs are tabulated on the 1.8 V slew
  axis (planted fault: the first `input_signal_level` removed);
- `char_async`: every reset/set flop (`ff` with `clear`/`preset`) has its control's
  `clear`/`preset` arc on Q (sense and tables as the kit's dfrtp/dfstp), `recovery_rising`
  and `removal_rising` against CLK, a positive `min_pulse_width` low on the control, its
  internal power and leakage states naming it (planted fault: the clear arc turned
  combinational; it runs while a reset/set flop is a kit cell: they wait in `wip/`).

All 54 cells are characterised at all six corners. What that took (char/README.md): the
constraint brackets of edge rows were off (an offset outside its parentheses), a TSPC17
setup longer than half the table bench's D lead now re-runs the cell with the lead doubled,
a hold run leaves D room to return before the clock, and extresist's negative capacitors
are folded into their net's sibling in the characterisation netlist (they made ngspice abort
on TGL24 at ff 125 C).

`make char` regenerates everything; `make char-update` copies the views into the repo;
`make char-times` prints the wall time of every cell and corner.
`reports/char_compare.md` puts every flop beside `sky130_fd_sc_hd__dfxtp_1` in the same
benches at tt and ss 25 °C. It gives dfxtp_1 twice: extracted by Magic from the kit's
layout in place with our R and C settings, and from the kit's schematic netlist.

At 0.5 V tt, 2 fF and 60 ns slews:

- **Clock to Q:** TSPC17-V2 X1 takes 146/192 ns, against 4.2/4.0 us for dfxtp_1 (extracted).
- **Energy per cycle at 100 % activity:** TSPC17-V2 X1 uses 3.2 fJ, against 4.9 fJ for dfxtp_1;
  with the clock driver's C·V² 5.1 fJ against 5.3 fJ.
- **Clock pin capacitance:** TSPC17-V2 X1 has 7.5 fF (9.2 fF before this sizing), against
  1.3 fF for dfxtp_1; V1 has 5.4 fF. The clocked hold device M9 (L=1.5), the L=0.5
  evaluation pair and 3-4 fF of CLK wiring in this floorplan set it
  (`docs/tspc17_clockload.md`). Reducing it further is the next design step.

## Minimum supply

`make vmin` (mk/vmin.mk, `checks/vmin.py`) lowers the supply of every flop, clock cell,
buffer, isolation cell and up-shifter (VDDL) until its own functional test fails, on the R+C
extraction at tt 25 °C and ss -40 °C, beside the kit's `dfxtp_1`, `inv_1`, `clkinv_1`,
`clkbuf_1`, `buf_1` and `lpflow_inputiso{0,1}p_1` (extracted from the kit's layout in place) in
the same benches: flops with the 40-bit pattern at 10 kHz plus the static-hold test, gates
with every input combination held 100 us (transient and DC). It also runs every flop's whole
clock ladder at 0.25-0.55 V (tt) for the plot. `reports/vmin.md` and `reports/vmin.svg`
(supply against the highest clock per flop) are stamped with the inputs' sha256; CI checks
the stamp (`vmin_report`) and re-runs one flop-corner pair per commit at its stated minimum
(must pass) and 10 mV below (must fail, `vmin_point`), with planted faults for both.

## Synthesising island logic

`synth/island.tcl` maps island RTL onto yafl cells only: Yosys `synth -flatten`,
`dfflibmap` and `abc -liberty` with `lib/yafl__tt_025C_0v50.lib`, `hilomap` onto our tie
cells. The clock cells (CTS builds trees of them), isolation cells, up-shifters and tie
cells are `-dont_use` for logic. `checks/synth_check.sh` fails a mapped netlist that holds a
kit cell or anything left unmapped (a flop kind our library lacks stays a Yosys `$_DFF_*`
cell and fails it). `make synth-aon` maps `block/rtl/yafl_aon_ctrl.v`, the always-on
controller (24-bit wake-up timer, programmable compare, a four-state FSM, synchronous
active-low reset); CI checks it (`synth_aon`, and `fault_synth_aon`: a kit cell put in).
Registers with an asynchronous active-low reset or set will map onto `yafl__dfrtp_*` /
`yafl__dfstp_*` (their Liberty `ff` has `clear : "!RESET_B"` / `preset : "!SET_B"`) once
those cells leave `wip/` (they wait for their characterisation); then CI maps
`tests/cases/synth_async.v` (`make synth-async`, check `synth_async`: both masters used).
`YAFL_DONT_USE` names more cells to leave out. In an ORFS design, `flow/yafl.mk` runs this
for you (`YAFL_ISLAND_RTL`); `examples/aon_ctrl` routes the controller that way.

```sh
YAFL_RTL="my_island.v" YAFL_TOP=my_island YAFL_OUT=build/my_island.v yosys -c synth/island.tcl
bash checks/synth_check.sh build/my_island.v
```

## The routed block

`block/` builds a 320-bit shift register (16 chains of 20 `yafl__tspc17v1_1`, the flop with
the lowest clock load; two `clkbuf_4` leaves of 10 flops per chain under one `clkbuf_8`) with
OpenROAD-flow-scripts' sky130hd platform, used where it lies. The flops and our 0.5 V clock
tree sit in a voltage area on VPWR_L. The 16 up-shifters sit in the 1.8 V rows, with VDDL
strapped to VPWR_L, and drive the 1.8 V outputs. It also builds the same block with
dfxtp_1, and a block that uses every cell. Sign-off (`tests/checks.d/block.sh`):

- Magic DRC (full) and the KLayout deck on the merged GDS;
- netgen LVS of the Magic extraction against the routed netlist, with VPWR, VPWR_L and
  VGND kept apart;
- a supply check on every power pin;
- Icarus gate-level simulation of the routed netlist;
- ngspice of one whole chain (20 flops and its up-shifter) against Icarus at 0.5 V tt;
- OpenSTA on the final odb + SPEF at tt and ss: no max_transition or max_capacitance
  violation (one leaf for 20 flops drove 0.14 pF, above the clkbuf_4's 0.12 pF).

Each check has a planted fault. See `block/README.md`. The block is part of `make all` and its
checks run in `./tests/test.sh` (they need `$FLOW_HOME`; without it they fail): DRC 0/0, LVS match, GLS and
chain pass. Max clock and power of the routed sr320 (OpenSTA, our Liberty):
`reports/block_sr320.md`, from `make block-report`.

## Checks (what `./tests/test.sh` runs)

For every cell:

- Magic DRC, `drc(full)` style, and the KLayout deck `sky130A_mr.drc` (feol, beol,
  offgrid). Each runs on the cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1` cells (all
  cells in one layout, 20 um apart, one run a deck, and each cell's region must be free of
  errors: `drc_magic_taps`, `drc_klayout_taps`; `checks/check.sh drc_magic_taps CELL` runs
  one cell alone), and on one abutment array of all cells in three rows (flipped rows above
  and below), beside themselves, mirrored, and next to kit tap, fill, decap and inv cells.
- netgen LVS of the extracted layout against the cell's CDL (written from the topology, never from the layout): circuits must match uniquely
  with no property errors.
- ngspice on the Magic R+C extraction at 0.5 V, tt and ss, 25 °C, clocked at 250 kHz
  (4 us). A 32-bit pattern (`tests/cases/pattern32.txt`) must give full logic levels
  (below 0.1 VDD or above 0.9 VDD) every cycle, and the same Q sequence as the Verilog
  model in Icarus.
- The same bench on the CDL, and the committed LEF against a freshly written one.
- The layout, LEF and netlist audit (`guard_audit`, rules in `checks/guard_audit.py`):
  among them, a flop's `CLK` is LEF `USE CLOCK` as in the kit's `dfxtp_1`, and no other
  pin is (`pin_clock`).

Each check has a planted fault that must make it fail (exit code 1, not a tool error). Every
damage runs on every cell it applies to, on every run (`checks/damage_all.sh KIND`, one check
a kind and check, `damage_<kind>_<check>`); a cell the damage does not apply to is named with
the reason. Each simulation check is also run on the clean cell, which must pass it
(`damage_clean_ref`, listed first, keeps these references for the `damage_*_sim` checks).
`checks/damage.sh KIND CELL` does the same on one cell.

| planted fault | cells | caught by |
|---|---|---|
| met1 0.07 um from a rail, the copy between kit taps | all 54 (one layout of all copies, each region must show its own error; the same layout of the clean cells has none) | Magic DRC, KLayout DRC |
| the only contact of an input's gate node removed | 52 (the tie cells have no input) | LVS; the extracted pattern test (flops) or truth-table test (the rest), except 3 listed misses |
| two asymmetric inputs swapped (flops D/CLK, lsupen A/EN, isolo A/SLEEP), else an inner net cut | 35 (a gate whose every net is a port has neither) | LVS; simulation, except 2 listed misses (tie cells) |
| a LEF pin's li1 shapes one site off | all 54 | `guard_audit` (lef_pin_shape), the compare with the regenerated LEF |
| every contact of LKP removed | the 8 flops | LVS, extracted pattern test |
| D and CLK swapped | TSPC17-V1 X1/X2/X4 | LVS, extracted pattern test |
| VDDL carried onto the VPWR rail | the 6 up-shifters | LVS, simulation, `guard_audit` |
| the pattern checked against its inverse | the 8 flops | the pattern checker |
| every cell's delay tables halved in a copy of the tt Liberty | all 52 with an arc | the spot re-simulation (`fault_char_spot`) |
| a tie cell's leakage one digit off in a copy of the tt Liberty | `yafl__tielo_1` (both tie cells are re-characterised at every corner, `char_rechar_<tie>_all`) | the re-characterisation compare (`fault_char_rechar_tie`) |
| one character changed in a copy of the committed LEF | all 54 | the LEF compare (`fault_lef`) |

For the up-shifters (`tests/checks.d/crossing.sh`): the extracted bench at tt and ss
(levels 1.71/0.09 V, delays, energy, static current < 1 nA, VDDL sweep, and for lsupen the
EN = 0 clamp with A at 0, at VDDL, toggling, and floating through 1 Gohm swept 0-1.8 V, with
VDDL at 0.5 and 0 V), the same on the CDL for X1, a Magic check that no VDDL shape
touches a rail, a LEF check (VDDL a POWER pin on met2 at the fixed height), and the Verilog
model's truth table with and without power pins. Planted faults: VDDL moved onto the VPWR
rail (LVS, rail check, LEF check), every contact of D1 removed (extracted bench), a 1 Gohm
VPWR leak and EN left high (bench limits), the model against the inverted function.

For the flops across corners and mismatch (`tests/checks.d/flops.sh`):

- `make corners` runs the extracted pattern test of every flop (and dfxtp_1 beside them)
  at tt, ss, ff, sf, fs at -40, 25 and 125 °C, 0.5 V, the 40-bit pattern
  (`tests/cases/pattern40.txt`), every clock of 10 kHz ... 10 MHz in turn up to the first
  that fails, then a static-hold test (clock stopped high, then low, 1 ms each, D toggling).
  One ngspice session per cell and corner. It writes `reports/corners.md`, stamped with the
  sha256 of its inputs (netlists, deck writer, options, pattern). About 3 CPU hours: not
  in `make all`.
- CI: `corners_report` fails when the table's stamp differs from today's inputs;
  `corner_<model>_<temp>_<cell>` re-runs one cell and corner up to the corner's target and
  must give the table's entry. A full re-run is about 50 CPU minutes, so CI re-runs a fixed
  set (`tests/checks.d/flops.sh`): each kind's X1 at ss -40 °C and sf -40 °C, TSPC17-V2 X1 at
  tt 25 °C and fs 125 °C, TSPC17-V1 X1 at ss 25 °C, TGL24 X1 at ff 125 °C, every other drive
  at ff 25 °C; the stamps cover every row. `fault_corners_leak` and `fault_mc_leak` plant a 10 Mohm leak on SP, which must change both.
- `make mc` runs 1000 mismatch samples (the kit's `tt_mm` / `ss_mm` sections) of each X1
  TSPC17 flop at tt and ss 25 °C at the clock the flop states there (its table entry, capped
  at the target), and writes `reports/mc.md` with the yield and its 95 % Clopper-Pearson
  interval; CI runs 10 samples of the same bench (`mc_tt_*`, `mc_ss_*`). Each cell's rows
  carry the stamp of their inputs (netlist, deck writer, options, pattern, model cut, the
  clocks it states): `make mc` re-runs only a cell whose stamp changed (about 3 CPU hours
  per cell) and keeps the rows of the others; `mc_stamps` fails on a stale one
  (`fault_mc_stamps`: a netlist copy with one resistor 1 % larger).
- Every ngspice deck includes `char/ngspice_options.spice` (gmin 1e-15 and the tolerances,
  with their reasons; `guard_gmin`), and loads the kit's model library cut to our devices
  at build time (`models_equal` proves it equal, bit for bit, to the full library).

For the routed blocks (`tests/checks.d/block.sh`, 23 checks; the first to need a run makes it):
DRC (Magic, KLayout), LVS and the supply check on `sr320/base`, `sr320/dfxtp` and `every/base`,
GLS on both sr320 runs, the ngspice chain on `sr320/base`, no Liberty max_transition or
max_capacitance violation at tt and ss on the base runs (OpenSTA on the final odb + SPEF,
`limits_tt` / `limits_ss`), and nine planted faults (see `block/README.md`).

Further checks (each with its planted fault):

- characterisation: `char_sta_<corner>` for all six Liberty files, `char_stamps`,
  `char_rechar_*`, `char_resim_*`, `spot_<corner>` (above, "Characterisation");
- every cell: pin access by OpenROAD's detailed router in four orientations, and the
  LEF's mcon cuts against the GDS (`pinaccess`, `pinaccess_fault_drt`, `pinaccess_fault_mcon`;
  the earlier LEF model passed `yafl__xor2_1`, whose pin A the router could not reach);
- logic gates: their truth tables on the extraction
  (`guard_func_tt/ss`, tie cells included), `twins_report` (the stamp of
  `reports/gates_twins.md`) and `twins_rerun_<corner>` (a fixed set of six gates a corner,
  every topology once or more, re-run and compared digit for digit);
- minimum supply: `vmin_report` and `vmin_point_<corner>_<cell>` (a fixed set of flop-corner
  pairs at the stated minimum and 10 mV below);
- island synthesis: `synth_aon` (the controller maps onto yafl cells only), `synth_async`
  (asynchronous reset/set registers map onto `yafl__dfrtp`/`yafl__dfstp`; while they are kit cells);
- reset/set flops (while they are kit cells): `dfr_corner_<model>_<temp>_<cell>` at tt 25 °C
  and ss -40 °C (`checks/dfr_corners.sh`: pattern, static hold and the reset/set bench), and
  `fault_dfr_reset` (RESET_B tied inactive inside dfrtp_1);
- routed blocks: `block_<design>_base_sta_corners` (OpenSTA at every corner, hold must hold,
  a corner our Liberty cannot time is BLOCKED and fails);
- the integration path: `example_*` (DRC both decks, LVS, supply domains, GLS, Liberty limits,
  setup/hold at tt and ss of the examples routed through `flow/yafl.mk`, the crossing
  checks, and for `aon_ctrl` the ngspice run of its critical path, the island synthesis
  and the up-shifter guard of the island passes).

Magic, netgen and KLayout exit 0 even on failure, so every script reads their reports.

## Tools

Magic 8.3, netgen 1.5, KLayout 0.30, ngspice 45 and Icarus Verilog 13 are used where they
lie. The ngspice decks load a copy of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
cut at build time to the devices the kit uses (`build/models/`, `mk/models.mk`; equal to the
full library bit for bit, `models_equal`), and `char/ngspice_options.spice` (gmin 1e-15).

## License

Apache-2.0 (`LICENSE`), as the SKY130 kit's own libraries.

## CI time

This landing, clean clone with two cores (`CI=true taskset -c 0,1 ./.ci/run`, 2026-12-17,
commit d3332e0, the fixed list of 394 checks, sha256 62197a79d435a253): build 903 s, checks
2384.5 s, **total 3287.7 s (54.8 min), 387 passed, 0 failed, 7 listed misses**. Every damage
kind on every cell now runs on every run (the `damage_*` checks, 1 064 CPU s summed over 25
checks, the clean references included), as does the spot re-simulation of every cell at every
corner (211 CPU s) and the fixed regeneration sets; the truth-table check went from one deck of
every cell to one deck per input count (`guard_func_tt` 31.7 s, was 373.7 s), and the taps DRC
from 108 runs to 2 (8-9 s each, was 424 CPU s). Summed check time 4755 s. The longest checks:
`block_sr320_base_chain` 667 s, `char_rechar_yafl__tspc17v2_1_ss_n40C` 218 s,
`corner_tt_025_yafl__tspc17v2_1` 176 s, `damage_clean_ref` 175 s. The build took 903 s on this
machine (382-420 s in the runs below: its ORFS runs of the blocks and examples, about 1 390 s of
flow time two at a time, dominate it); 312 s of the 3600 s budget are left.
The same checks with the damage checks reordered (commit dc44459, sha256 acc3f53399bcc511, the
list of this landing): build 858 s, checks 2786.2 s, **total 3645.3 s (60.8 min), 387 passed,
0 failed, 7 listed misses**: 45 s over the budget, with 5563 s summed check time against 4755 s
for the same checks in the run above (the machine about 17 % slower then: `spot_ss_125C` 48.3 s
against 32.4 s). The budget is a row of `reports/unmet.md`.

Before it, at commit b5bf74d (495 checks, sha256 818d679edc5ef70c, this tree's run beside a
five-job run on the other cores): build 778 s, checks 2800.8 s, total 3579.9 s, 487 passed,
1 failed (`fault_char_rechar`: a lock file in a corner folder a clean clone did not have yet;
fixed), 7 listed misses.

Earlier, with a rotating share of the faults and regenerations (one flop of each kind, one
damaged cell of each family, 1/24 of the characterisation pairs, 1/4 of the corner pairs): commit
f45e28d, 501 checks: build 420 s, checks 1968.8 s, total 2389.8 s, 500 passed, 1 failed
(`char_rotate`: its share held the ss 125 C gates, now the listed misses `spot_ss_125C` and
`char_resim_yafl__inv_4_ss_125C`).

Earlier: measured on a clean clone with two cores (`CI=true taskset -c 0,1 ./.ci/run`, 2026-12-17,
commit c585ab0, 531 checks): build (`make ci-build`) 382 s, checks 2060 s, **total 2442 s
(40.7 min), 531 passed, 0 failed**. The longest checks: `block_sr320_base_chain` 345 s (the
routed chain in ngspice, 85 min before its deck was reduced: block/README.md, "Chain run
time"), `fault_char_resim` 300 s, `guard_func_tt`/`_ss` 218/208 s, `char_rotate` 201 s.
`char_rotate` and the `corner_*` checks re-run a share that turns with the commit count, so
their time moves from run to run: a `char_rotate` slot holding a TSPC17-V1 flop at ff -40 C
(three sessions with a doubled D lead, 700-1000 s on one core) is the slowest share.

Earlier runs, for the record: f1771c9 98.5 min and 4457ac6 92.1 min (the chain check alone
5195 s; the two `block_*_sta_corners` BLOCKED for want of flop Liberty at four corners).
