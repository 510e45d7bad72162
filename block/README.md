# Routed blocks

OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd, used where it lies) on our cells,
in two voltage domains. Everything is generated under `build/block/`.

| run | what | status |
|---|---|---|
| `sr320/base` | 320-bit shift register: 16 chains x 20 `yafl__tspc17v1_1`, one clock | routed, DRC/LVS clean, domains, GLS and ngspice chain pass |
| `sr320/dfxtp` | the same block with `sky130_fd_sc_hd__dfxtp_1` as the flop (comparison only) | routed, DRC/LVS clean, domains and GLS pass; planted faults caught |
| `every/base` | every kit cell at least once | routed, DRC/LVS clean, domains pass |

```sh
make block                 # every run (ORFS, NUM_CORES=2), 1-1.5 min each; part of `make all`
make -j2 block             # the runs two at a time: about 2.3 min from scratch on 2 cores
make block-sr320-base      # one run; build/block/sr320/base/{flow.status,times.txt,flow.log}
make block-report          # build/block/report.md: wall time per stage, sign-off, numbers;
                           # and reports/block_sr320.md: max clock and power of sr320 (tt, ss)
bash block/scripts/signoff.sh sr320 dfxtp lvs    # one sign-off check (tests/checks.d/block.sh lists them)
```

The block is in `make all`, and its checks (`tests/checks.d/block.sh`) are in `./tests/test.sh`
on every run (without `$FLOW_HOME` they fail; nothing leaves them out). From scratch on 2 cores: `make -j2 block` about 2.3 min,
the 23 block checks run beside the ngspice chain, the long pole (about 4.5 min on one loaded core;
see "Chain run time").

**ORFS is run serially.** `scripts/flow.sh` calls ORFS's make with `-j1` and without the
caller's `MAKEFLAGS`. ORFS has no rule for side outputs such as `2_1_floorplan.sdc`, which the
`2_1_floorplan.odb` recipe writes. Under an inherited `-jN` (`make -j2 all`, `tests/test.sh`),
`make floorplan` asked for that file before the `.odb` step had run, and stopped with "No rule to
make target .../2_1_floorplan.sdc". A serial `make block-...` passed, which is why only some
trees failed. The runs themselves may go in parallel: each has its own ORFS folders (per
`FLOW_VARIANT`).

## Floorplan

The core is a stack of full-width rows. Rows 0-3 are 1.8 V (`VPWR`). The up-shifters sit side by
side in row 3 (MX), two per tap, placed FIRM by `scripts/tapcell.tcl`. Row 4 is left empty.
The rows above it are the 0.5 V island, region and group `LOW`, power `VPWR_L`. `VGND` is shared.
Inputs are on the top edge and the 1.8 V outputs on the bottom edge.

- **Why an empty row:** two pdngen grids that meet on a shared `VGND` rail leave that rail to neither
  grid (PDN-0179, "Unable to repair all channels"). With one empty row, each grid owns its rails.
  The nwells of the two domains are then 2.6 um apart or more.
- **Island members:** cells whose master matches `YAFL_ISLAND_RE` (and not `YAFL_HIGH_RE`), plus every
  tap and filler inside the band (`scripts/island.tcl`). This is checked before global route and
  again at the end.
- **Up-shifter supply:** the `VDDL` pins (met2, full cell width) abut into one rail. `post_pdn.tcl`
  adds a met2 bridge over the taps, and at each island `VPWR_L` met4 stripe a met2-met3-met4
  stack with a met3 plate and a met4 stub. The `VGND` met4 stripes of both grids share their x
  positions and are bridged across the empty row.
- **Netlist is final:** the clock tree is in the RTL (`clkbuf_8` root, two `clkbuf_4` leaves per chain of 20 flops: one leaf for 20 flops was above its max_capacitance). The
  clocks are hidden from TritonCTS (`pre_cts.tcl`, `post_cts.tcl`), and `post_cts.tcl` fails if any
  kit buffer appeared. Nets and instances are `dont_touch`, and all repair steps are skipped
  (`common.mk`). `improve_placement` is off because it broke site alignment of region members
  (DPL-0033).
- **Missing Liberty:** cells that `lib/*.lib` does not have yet are read as black boxes from their
  Verilog model (`YAFL_NOLIB`). The numbers then say BLOCKED instead of guessing.

## Sign-off (`scripts/signoff.sh`, exit 0 pass, 1 fault found, 2 tool/input failure)

| kind | what must hold |
|---|---|
| `drc_magic` | Magic `drc(full)` of the flattened `6_final.gds`: 0 errors |
| `drc_klayout` | PDK deck `sky130A_mr.drc` (feol, beol, offgrid): 0 items |
| `lvs` | Magic extraction vs `write_cdl` of the final odb (our hand CDLs, the kit spice): "Circuits match uniquely", no property errors, `VPWR`, `VPWR_L`, `VGND` present as separate pins |
| `domains` | every supply pin on the net its master and location ask for (independent of the flow's global connects) |
| `gls` | Icarus on the powered routed netlist with `tests/cases/block_tb.v` and `tests/cases/block_sr320_pattern.txt`: outputs = pattern 19 edges later, every cycle from the 20th |
| `chain` | ngspice tt, island at 0.5 V: one chain with 20 flops, its up-shifter and its clock path (both leaves), from `build/ext/*/*.pex.spice` (supply and well ladders and resistors below 100 ohm merged) and the SPEF wires, at 250 kHz. It must give the same bits as Icarus (full levels only); a singular matrix (floating node) is an input failure. A coupling cap keeps its far end when that net is in the deck, else goes to ground; the SPEF lists some under the other net's node first, which earlier decks left floating (89 nodes in chain 0) |
| `limits_tt`, `limits_ss` | OpenSTA on the final odb + SPEF, propagated clock, our Liberty at the corner: no max_transition, max_capacitance or max_fanout violation (`scripts/limits.tcl`; base runs only, the dfxtp variant's flop has no 0.5 V limits of ours) |
| `sta_corners` | OpenSTA on the final odb + SPEF at every corner of `char/plan.py`: our Liberty of the corner for the island, the kit's nearest 1.8 V corner for the row cells (`block/scripts/corners.tcl`). Register-to-register fmax (setup) and worst hold slack per corner, in a table in `reports/block_sr320.md`; any register-to-register hold violation fails; port paths are reported (their SDC delays are 0); a corner where a placed cell has no Liberty is BLOCKED and fails |

Each kind has a planted fault that it must catch: a 0.1 um met1 square (both DRCs),
`VPWR`-`VPWR_L` met4 short in the GDS (LVS), one flop on `VPWR` in the reference (LVS) and in the
odb (domains), an up-shifter `VDDL` on `VGND` (GLS), a bench expecting 19-flop chains (GLS), and a
flipped bit or a mid-rail sample (chain comparison), and a Liberty copy whose every
max_capacitance is 1 fF (limits). All planting is done by KLayout on a copy, so
everything else stays byte-identical. A Magic GDS round trip was not used because it adds hvtp.2
items.

## Chain run time

`chain` was CI's slowest check (5195 s on one core). Its deck (`scripts/chain_deck.py`) is 196 us
of chain 0 at 250 kHz. Measured single-threaded here (ngspice 45, `rusage`), old and new deck
started together on the same loaded machine:

| deck | equations | fill-in | time points (rejected) | load / factor time | CPU | wall |
|---|---|---|---|---|---|---|
| before | 11440 | 70512 | 57513 (15072) | 721 s / 729 s | 1773 s | 1919 s |
| now | 3464 | 4730 | 56602 (14562) | 221 s / 53 s | 279 s | 360 s |

Where the time went:

- **Steps:** the kit's options (`char/ngspice_options.spice`: chgtol 1e-18, reltol 1e-4,
  abstol 1e-15, gear) set about 1150 time points per cycle; the 20 ns tmax (`tran per/200`)
  bounds only the quiet phases. With ngspice's default chgtol the same deck takes 3.6 times
  fewer points (first 12 us). The RC network does not change the count (full cells, or every cell resistor up
  to 1 kohm shorted: within 1 %), nor do an explicit tmax of per/50 or per/100 (fewer accepted
  points, more rejected, same CPU) or dropping the PWL points where D does not change.
- **Cost of a step:** each cell's extracted rail and well ladders (VPWR, VGND, VPB, VNB, VDDL), all
  joined at the deck's two supply nodes, made most of the LU fill-in (62354 of it; 10320 with
  the ladders shorted) and a factor time above the load time. The 30 other clock branches were
  full R+C `clkbuf_4`s: 45 % of the 800 devices (BSIM4, three body nodes each) and about 40 % of
  the equations; before two leaves per chain (`692d321`) there were 15.
- **Operating point:** coupling caps whose first-named end lies on a net outside the deck left
  89 nodes floating (the deck meant to ground them): singular matrix, gmin and source stepping
  failed, a transient operating point instead (about 50 s).

What the deck does now:

- each end of a coupling cap is judged by its own net (outside the deck: ground); zero caps are
  left out;
- each extracted cell is copied with its supply and well ladders shorted: the deck ties those
  ports to ideal sources, and in the block the rails abut and are strapped and the wells are
  tied by tap cells, so the single-cell ladder is not the block's;
- signal resistors below 100 ohm (metal and li pieces) are shorted; contacts and poly stay;
- of the 30 identical other branches one `clkbuf_4` is simulated with its load; each of the
  others draws its input current at its own pin (a current-controlled source of gain 1). Their
  pins are on one root net whose RC (below 0.2 ns) is nothing beside its edge of about 300 ns.

Proof against the full deck (same SPEF, coupling fixed), full 196 us: every 50 % crossing of the
clock, root, both leaves, the flops' CLK pins, all 20 flop outputs and the 1.8 V output within
0.52 ns, of the order of the kit options' own error on this deck (0.32 ns against the same deck
at reltol 1e-5; the full deck is 0.27 ns from it). Edges are 30-300 ns in the island. Each step alone: rails and wells 0.50 ns, signal resistors below 100 ohm
0.08 ns, the mirrored branches 0.07 ns. The 48 samples give the same bits as the old deck; the
1.8 V samples are equal, the 0 V ones within 3.3 nV. Lumping the other branches as their Liberty
input capacitance instead was measured and rejected: it moved the leaves by 14.3 ns.

Left as they are: the kit options. A deck-local chgtol of 1e-16 would take half the steps (about
2x less CPU) but moved edges by up to 1.57 ns, five times the options' own error; 1e-17 gains
14 % for 0.56 ns. `signoff.sh` prints each run's equations, time points, rejected points,
iterations and analysis time in the check's output.

## Open

- The pin-access problem noted earlier (DRT-0073 on the D pin of `tspc17v2_1` and others) no
  longer shows: all three runs route with no DRT-0073 and are DRC clean.
- `lib/` now has every yafl cell; `sr320/base` timing and power are in `reports/block_sr320.md`.
  The `dfxtp` comparison uses a 0.5 V Liberty of `dfxtp_1`, which
  `make char` writes under `build/char/<corner>/` and `report.sh` takes from
  `YAFL_DFXTP_LIB_TT` / `YAFL_DFXTP_LIB_SS` (`make block-report` sets them to `build/char/<corner>/sky130_fd_sc_hd__dfxtp_1.lib`).
