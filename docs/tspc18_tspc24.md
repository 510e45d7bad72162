# TSPC18 and TSPC24: the TSPC17 paper's two baselines, reconstructed (issue 12, item 1)

The TSPC17 paper (`../shared/seeds/tspc17-ranasinghe-gerez.txt`, our design source)
compares its flops with two published single-phase flip-flops:

| paper's name | publication | transistors | clocked |
|---|---|---|---|
| TSPC18 | Y. Cai, A. Savanth, P. Prabhat, J. Myers, A. S. Weddell, T. J. Kazmierski, "Ultra-low power 18-transistor fully static contention-free single-phase clocked flip-flop in 65-nm CMOS", IEEE JSSC 54(2), 2019 (its ref. [5]; "18TSPC" in other papers) | 18 | 4 |
| TSPC24 | Y. Kim, W. Jung, I. Lee, Q. Dong, M. Henry, D. Sylvester, D. Blaauw, "A static contention-free single-phase-clocked 24T flip-flop in 45nm for low-power applications", ISSCC 2014, 27.8 (its ref. [6]; "S2CFF" in other papers) | 24 | 5 |

Result of this note: **TSPC18 is reconstructed** at device level (one redrawn netlist,
checked against three independent statements) and is in the kit as a hand CDL,
`cells/yafl__tspc18_1/yafl__tspc18_1.cdl`, sized to pass all 15 corners, and laid out
(`gen/tspc18.tcl`, 27 sites; "Layout and kit integration" below).
**TSPC24 is not**: no source reachable with the search tools gives its devices (see
"TSPC24" below); no CDL is committed for it.

## Sources

Found with the search tools (corpora code/pages/docs/issues, `find_string`, `read_file`).
Neither original paper's text or figures are in the stored corpora.

| id | what | where (as the tools give it) | what it says |
|---|---|---|---|
| S1 | the TSPC17 paper (seed) | `../shared/seeds/tspc17-ranasinghe-gerez.txt`, Sec. I-II, IV | counts "from TSPC24 to TSPC18 ... reduced from 5/24 to 4/18"; TSPC18's hold path "M13 → M2 → M6" (Fig. 1(d)); TSPC18 and TSPC17 have "fully static storage elements in each latch"; TSPC17's setup paths "are identical to the TSPC18 version"; TSPC24 "most PVT resilient ... despite its very high clock load", "evidently the slowest" |
| S2 | a redrawn 18TSPC SPICE netlist (a student's shift-register project, PTM 7 nm models) | repo `ZZJ34/digital_integrated_circuits_homework`, path `proj_1/register/18TSPC.net` (commit 626d015f512c0c8272d48fa37efaa0c822e430e5); used by `proj_1/LFSR.sp` of the same repo | header "18-Transistors Single-Phase Clocked FF (18TSPC)"; 14 transistors `Xm_1`..`Xm_14` (drain gate source bulk, `pfet`/`nfet`) plus two inverters `inv_size_1`; no sizes (unit devices) |
| S3 | README of a course reproduction of H. You et al., "Low-Power Retentive True Single-Phase-Clocked Flip-Flop With Redundant-Precharge-Free Operation", IEEE TVLSI 29(5), 2021 (which starts from S2CFF and compares with "SPC-18T") | repo `Sidd-Devs/Low-Power-Retentive-True-Single-Phase-Clocked-Flip-Flop-with-Redundant-Precharge-Free-Operation`, `README.md` | SPC-18T: "redundant precharge/discharge of internal node F1; temporary short-circuit path compromises low-voltage robustness; elevated hold time". S2CFF: "node N2 undergoes unnecessary precharge/discharge every cycle when D = 0"; the derived flop's node roles N1/N2/N3 (below). Its S2CFF schematic is stored only as Cadence binary (`Schematics_and_Files/S2_CFF/schematic/sch.oa`) and an image (`Schematics_and_Files/Images/S2-CFF.jpg`), which the tools cannot read |
| S4 | a results table of a schematic-drawing benchmark ("analog-canvas") | `find_string` id 80187258096 (repository not given) | lists "18-Transistors Single-Phase Clocked FF (" with 18 parts and "Static Single-Phase Contention-Free FF (" with 21 parts (24T as 18 devices + 3 inverter symbols would fit); names and part counts only, no netlist in the index |

S2 is the only device-level source; S1 and S3 are the checks on it:

- **Counts.** S2 has 14 transistors + 2 inverters = 18; CLK drives the gates of
  `Xm_1`, `Xm_2`, `Xm_8`, `Xm_10` = 4. Both match S1.
- **S1's device numbers.** S1 names TSPC18's hold path M13 → M2 → M6. In S2 these
  three are in series exactly that way: `Xm_13` (node_7–node_6), `Xm_2` (node_6–node_4,
  gate CLK), `Xm_6` (node_4–vss, gate D). S2 therefore seems to keep the original
  figure's numbering; the CDL keeps it too (M1–M14, inverters M15–M18).
- **S3's three faults of SPC-18T** all appear in S2's circuit (shown in simulation
  below): LKP (our reading of S3's "F1") is precharged and discharged every cycle while D = 0; there is
  a temporary short-circuit path VPWR–M1–M3–SP–M5–SN–M2–QN–M14–VGND while CLK falls; and
  the hold path runs through three series nfets.
- **S1's "setup path identical to TSPC17"**: S2's master (M1, M3, M4, M5, M6 around SP)
  is TSPC17's master (its M1–M5) with the clocked pfet moved to the supply side.

## TSPC18: netlist

Our net names for S2's nodes: node_1 = `P1`, node_2 = `SP`, node_3 = `LKP`, node_4 = `SN`,
node_5 = `LN`, node_6 = `QN`, node_7 = `QB`, node_8 = `QF` (names chosen to match
TSPC17's CDLs where the node has the same role).

| dev | type | drain | gate | source | bulk | role | source |
|---|---|---|---|---|---|---|---|
| M1 | p | P1 | **CLK** | VPWR | VPB | master pull-up header, shared with the slave keeper M12 | S2 `Xm_1` |
| M2 | n | SN | **CLK** | QN | VNB | shared: master hold (M5-M2-M14) and slave evaluation (M13-M2-M6) | S2 `Xm_2`; S1 hold path |
| M3 | p | SP | D | P1 | VPB | master input pull-up | S2 `Xm_3` |
| M4 | p | SP | LKP | VPWR | VPB | holds SP = 1 once LKP = 0 | S2 `Xm_4` |
| M5 | n | SP | LKP | SN | VNB | master input pull-down (with M6) / hold (with M2-M14) | S2 `Xm_5` |
| M6 | n | SN | D | VGND | VNB | master input pull-down | S2 `Xm_6`; S1 hold path |
| M7 | p | LKP | SP | VPWR | VPB | holds LKP = 1 while SP = 0 | S2 `Xm_7` |
| M8 | p | LKP | **CLK** | VPWR | VPB | LKP precharge while CLK = 0 | S2 `Xm_8` |
| M9 | n | LKP | SP | LN | VNB | LKP evaluation | S2 `Xm_9` |
| M10 | n | LN | **CLK** | VGND | VNB | LKP evaluation (foot) | S2 `Xm_10` |
| M11 | p | QB | LKP | VPWR | VPB | slave pull-up | S2 `Xm_11` |
| M12 | p | QB | QF | P1 | VPB | slave keeper pull-up (through M1) | S2 `Xm_12` |
| M13 | n | QB | LKP | QN | VNB | slave pull-down | S2 `Xm_13`; S1 hold path |
| M14 | n | QN | QF | VGND | VNB | slave keeper pull-down | S2 `Xm_14` |
| M15 | p | QF | QB | VPWR | VPB | feedback inverter | S2 `Xinv_1` (node_7 → node_8) |
| M16 | n | QF | QB | VGND | VNB | feedback inverter | S2 `Xinv_1` |
| M17 | p | Q | QB | VPWR | VPB | output inverter | S2 `Xinv_2` (node_7 → q) |
| M18 | n | Q | QB | VGND | VNB | output inverter | S2 `Xinv_2` |

18 devices, 4 clocked (M1, M2, M8, M10): the count S1 gives.

Choices where the sources are silent:

- **Bulks**: S2 ties pfet bulks to vdd and nfet bulks to vss; ours go to VPB / VNB.
- **Inverters**: S2 instantiates `inv_size_1` (its own subcircuit, not shown with the
  flop); we expand each to one pfet + one nfet (the usual static inverter). That the
  feedback (QF) and output (Q) inverters are separate, both driven by QB, is S2's.
- **Sizes**: none in S2 (unit devices in a 7 nm PTM bench) or S1 (0.28/0.20 um p/n in
  65 nm for all flops). Ours are set by the corner bench (below).
- **Pins** CLK D Q VGND VNB VPB VPWR, Q = not QB (S2's `inv_2` drives q from node_7).

## TSPC18: how it works

CLK = 0 (master transparent, slave holding). M1 and M8 are on, M2 and M10 off. LKP is
precharged to 1 by M8, so M5 and M13 are on and M4, M11 off. SP is driven statically:
D = 0 pulls it up through M1-M3, D = 1 pulls it down through M5-M6, so **SP = not D**.
The slave holds QB through its keeper: QB = 1 through M12-M1 (P1 is at VPWR), QB = 0
through M13-QN-M14. QF = not QB.

CLK rises (capture). M1, M8 turn off, M2, M10 on.
- SP = 1 (D was 0): M9-M10 pull **LKP to 0**; M4 then holds SP = 1 and M11 pulls QB to 1
  (M13 is off), Q = 0. No pull-up fights it: M8 is off and M7's gate is SP = 1.
- SP = 0 (D was 1): LKP stays 1, held by M7. QB is pulled down through **M13-M2-M6** (D
  still 1): this is S1's hold path; once QB falls, QF = 1 turns M14 on and QB, QN and SN
  are held at 0 through M14, so D may change. Q = 1.

CLK = 1 (master opaque, slave transparent). LKP is static (M4/M7 hold SP/LKP against
each other), QB follows LKP statically, D changes reach only SN, P1 and SP's side
branches: every node has a driven path, so the flop is **fully static** (S1). Falling
CLK turns M2/M10 off before LKP can be precharged again.

**Dynamic moments.** Between the clock edge and the end of the evaluation, SP (CLK rising,
D = 0) and P1 are held only by their charge; LKP is precharged every CLK = 0 and
discharged at every rising edge while D = 0 (S3's redundant precharge of "F1").

**Why contention-free** (the paper's claim): in each latch the pull-up and pull-down of
a node are enabled by opposite values of the same signal (LKP for SP, SP for LKP, LKP for
QB, QF for the keeper), and the clocked devices switch the evaluation and precharge paths
in opposite phases, so in steady state no node is driven both ways. The claim holds only
between edges. During a slow edge two paths do meet, and these are the two races that
set our sizes:

1. **Rising-edge race** (capture 0 after Q = 1: D = 0, SP = 1, QF = 1). M2 opens a path
   from SP through M5-SN-M2-QN-M14 to ground at the same time as M10 opens LKP's
   discharge. If SP falls first, M9 starts to turn off and M7 restores LKP, and the flop
   keeps its old 1. With unit devices this fails at sf -40 C, sf 25 C and ff -40 C
   (strong nfets, weak pfets: M1/M3 cannot hold SP). Charge sharing with SN (left at about
   0.38 V through M5) and coupling through M9's gate pull SP down further.
2. **Falling-edge race**, S3's "temporary short-circuit path" (Q = 1 held, D = 0 since
   the capture). As CLK falls, M1 turns on and SP rises through M1-M3 while M10 still
   conducts: M9-M10 pull LKP down, M11 lifts QB, and the slave flips to 0. At the same time
   VPWR-M1-M3-SP-M5-SN-M2-QN-M14-VGND conducts. It shows at ff 125 C (strong pfets, low
   thresholds: the two clock thresholds overlap) once LKP's evaluation is strengthened
   for race 1 (sizing step 4), and comes close at fs 125 C.

Margins of both races were read from a two-edge bench at 10 kHz (1 us edges, as the
corner deck's slowest clock): race 1 = lowest SP during a capture of 0 after Q = 1 (SP
must stay high; it is lost near 0.25 V), race 2 = highest QB while CLK falls after a
capture of 1 with D back at 0 (QB must stay low; the slave flips near 0.25 V).

## TSPC18: sizing for the 0.5 V corners

The bench is the kit's corner deck run on the CDL itself (`checks/corner_deck.py`,
pattern40, 1 % edges: 1 us edges at 10 kHz), targets tt 25 C >= 2 MHz, ss 25 C >= 500 kHz,
ss -40 C >= 20 kHz, every other corner >= 10 kHz, plus the static-hold test.

Device currents at |Vgs| = |Vds| = 0.5 V, W 0.42 (n) / 0.84 (p), measured with the kit
library (build/x, not committed), explain the choices: an lvt nfet at L = 0.15 carries
0.18 nA at fs -40 C but 1.5 uA at sf 125 C (8000x), while at L = 0.5 it carries
16 nA to 1.3 uA (80x) and is stronger at every corner except sf 125 C (reverse short-channel
effect). A pfet at L = 0.15 spreads from 0.18 nA (sf -40 C) to 3.2 uA (fs 125 C), and off it
leaks 14 nA at fs 125 C, more than three series lvt nfets at L = 0.15 carry on.

| step | change | why | result (corners failing) |
|---|---|---|---|
| 0 | every device W 0.42/0.84, L 0.15 | brief's start | ff -40, sf -40, sf 25 (race 1); fs 125 (pfet leakage beats the L=0.15 nfet stacks: SP and QB never reach 0) |
| 1 | every nfet L = 0.5, M14 L = 2 | stronger and 100x less spread over corners; cures the leakage at fs 125; M14 long to slow SP's leak | race 1 now also at tt/ss 25, tt/ss -40, ff 25 and fs -40 (static hold) (stronger M5/M2 path; charge sharing into SN/QN alone pulls SP down) |
| 2 | M14 back to 0.5; M5 L = 2; M10 W 0.84 | M5 is SP's leak into SN at the rising edge: weaken it (its D=1 pull-down only sets the setup time); strengthen LKP's discharge | sf -40 (of sf -40, sf 25, ff -40, tt 25 re-run); with M9 also 0.84: ff -40, sf -40, sf 25 of all 15 |
| 3 | M1, M3 W 1.68 | more charge on P1/SP, and a stronger pull-up, hold SP through the rising edge | all pattern runs pass; sf -40 static hold fails (race 1, min SP 0.22 V) |
| 4 | M2 L = 1; M10 W 1.68 | M2 opens SP's leak later than M10 opens LKP's discharge; M10 discharges LKP faster | race 1 margin: min SP >= 0.36 V at the cold corners; ff 125 fails (race 2, QB rises to 0.5 V) |
| 5 | M8 W 2.52 | M8 holds LKP up while CLK falls and M9-M10 still conduct | all 15 corners pass; race 2 QB glitch <= 0.04 V, race 1 min SP >= 0.35 V (10 kHz, 1 us edges) |
| 6 | M2 L = 2; M8 back to 0.84, M10 back to 0.42, M1/M3 back to 0.84 (every device unit width) | a long M2 opens SP's leak at the rising edge late *and* weakens the falling-edge short-circuit path M5-M2-M14, so it settles both races alone | all 15 pass, race 1 min SP 0.365 V, race 2 QB glitch 0.018 V; but with 1 fF added on every internal node sf -40 C fails (the unit M1-M3 stack does not charge SP and SN in time) |
| 7 | M1, M3 W 1.68 (two fingers each) | twice the master pull-up for sf -40 C | **final: all 15 pass, also with +1 fF on every internal node**; race 1 min SP 0.389 V (sf -40), race 2 QB glitch 0.074 V (ff 125) |

Tried and rejected: M14 L = 2 instead of M5 (step 1), M9 W 0.84 (its gate couples LN's fall onto SP), M2 L = 0.5 (with M8 1.68,
M10 0.84: sf -40 fails race 1), M1/M3 back to 0.84 (same base: race 1 margin 0.29 V at sf -40).

Final sizes (W/L um; nfets lvt): every pfet 0.84/0.15 except M1 and M3 1.68/0.15 (two
fingers); every nfet 0.42/0.5 except M2 and M5 0.42/2. Steps 2-5 (wide M8, M10, two-finger
M1/M3, M2 L = 1) were a first passing netlist (2.52 um of clocked pfet gate in M8 alone);
step 6 found that M2's length does the work of M8 and M10, so they went back to unit size.

### Results

Corner bench on the CDL (`checks/corner_deck.py`, pattern40, 5 fF on Q, 0.5 V; no wiring
parasitics: the cell has no layout yet). Verdict runs: `--verdict` at each corner's
target; full ladder: no `--verdict`, up to 10 MHz (about 9 min on 2 cores). Scratch
results in build/x (not committed).

| corner | target | verdict run (every ladder clock up to the target) | static hold | full ladder: highest clock with every clock below passing |
|---|---|---|---|---|
| tt -40 C | 10k | pass | ok | 100k |
| tt 25 C | 2M | pass | ok | 2M |
| tt 125 C | 10k | pass | ok | 10M |
| ss -40 C | 20k | pass | ok | 20k |
| ss 25 C | 500k | pass | ok | 1M |
| ss 125 C | 10k | pass | ok | 10M |
| ff -40 C | 10k | pass | ok | 200k |
| ff 25 C | 10k | pass | ok | 5M |
| ff 125 C | 10k | pass | ok | 10M |
| sf -40 C | 10k | pass | ok | 10k |
| sf 25 C | 10k | pass | ok | 1M |
| sf 125 C | 10k | pass | ok | 10M |
| fs -40 C | 10k | pass | ok | 500k |
| fs 25 C | 10k | pass | ok | 5M |
| fs 125 C | 10k | pass | ok | 10M |

15 of 15 corners pass. The coldest slow-p corners set the floor: sf -40 C reaches 10 kHz
only: at 20 kHz the two-pfet stack M1-M3 (0.18 nA per 0.84 um device there) does not
lift SP in time, as it also charges SN through M5 (a run with D settled 35 us before the
edge leaves SP at 0.25 V and SN at 0.23 V), and the rising-edge race is lost. ss -40 C
reaches exactly its 20 kHz target. The same verdict sweep with 1 fF added on every
internal node (SP LKP P1 SN LN QN QB QF, a stand-in for wiring) still passes all 15.

Mismatch (the kit's tt_mm / ss_mm sections, `corner_deck.py --mc`, seeds 1-4, 100
samples each, pattern40 at 25 C): 400 of 400 samples pass at tt 2 MHz and 400 of 400 at
ss 500 kHz (95 % Clopper-Pearson lower bound 99.1 % each). The TSPC17 paper reports
TSPC18 with the poorest 3-sigma yield of its baselines (65 nm); our sizing for the 0.5 V
corners (M2/M5 long, nfets L >= 0.5) leaves a wide margin instead.

For comparison only (different netlists: those are R+C extractions of drawn cells),
reports/corners.md gives TSPC17-V2 X1 14/15 (sf -40 C: none) and the kit's dfxtp_1
8/15 on the same bench, and reports/mc.md TSPC17-V2 X1 67.6 % (tt 2 MHz) and 55.0 %
(ss 500 kHz) mismatch yield.

Clocked-transistor count by the kit's own counter (`checks/clocked_report.py`):
yafl__tspc18_1 4 of 18 (M1 M2 M8 M10), against yafl__tspc17v2_1's 5 of 17. Clock load:
pfet gates M1 (two fingers) + M8 = 2.52 um x 0.15 um, nfet gates M2 0.42 x 2 um + M10
0.42 x 0.5 um.

## TSPC24 (S2CFF): not reconstructed

What the reachable sources say:

- 24 transistors, 5 of them clocked (S1); "static" and "contention-free" (title);
  "the most PVT resilient" of the baselines "despite its very high clock load" and "the
  slowest" (S1, 65 nm, 0.28/0.20 um devices).
- S3 (the README of a reproduction of a 2021 paper that starts from S2CFF, not the 2014
  paper itself): S2CFF's node N2 is precharged and discharged every cycle while D = 0;
  as we read its operating description (which names devices, not their gates), the
  derived flop has a master node N1 (charged through a D-gated and a CK-gated
  device when D = 0, discharged through an N2-gated and a D-gated nfet when D = 1), the
  precharged node N2 (discharged at the rising edge through an N1-gated and a CK-gated
  nfet) and a slave node N3 (pulled up by an N2-gated pfet, down by an N2-gated and a
  CK-gated nfet) driving Q through an inverter. That is the same three-node master-slave
  scheme as TSPC18 (N1 = SP, N2 = LKP, N3 = QB) without TSPC18's shared devices, which
  would fit 5 clocked devices (TSPC18's shared M1 and M2 split in two, plus one more) and
  24 in total. But S3 describes the derived flop, with the authors' renumbering, and it
  says the derived flop removes and adds devices (M13 of S2CFF removed; an input-aware
  precharge device and an N2 keeper added).
- S4: a redrawn schematic with 21 parts exists, not readable here.

What is missing: the keepers of N1 and N3 and which of them are clocked, whether the
precharge is conditional, the inverters' number and place, i.e. the device list itself.
Every guess would be our design, not Kim et al.'s, and a baseline must be theirs, so no
CDL is committed. Sources that would settle it: Fig. 27.8.1/27.8.2 of the ISSCC 2014
paper, or Fig. 1 of You et al. (TVLSI 2021), or the S3 repository's `S2-CFF.jpg`.

Searches made (for the record; none returned S2CFF's devices): pages/docs/issues/code
corpora for the paper title, "S2CFF", "static contention-free", "24T flip-flop",
"SC2FF", the authors, the You et al. title and "input-aware precharge"; `find_string`
for "S2CFF", "S2_CFF", "S2C-FF", "SC2FF", "TSPC24", "24T_S2CFF", "24T TSPC",
"phase-clocked 24T", "static contention-free", "single-phase contention-free",
"contention-free flip-flop", "SPC-18T".

## Layout and kit integration

Layout: `gen/tspc18.tcl` (one topology, `yafl::tspc18`, drive 1 or 2), cells
`yafl__tspc18_1` (27 sites, 12.42 x 2.72 um) and `yafl__tspc18_2` (29 sites: only
the output inverter M17/M18 doubles). Against `sky130_fd_sc_hd__dfxtp_1` 16 sites and
`yafl__tspc17v2_1` 22. The width is the n row: nine nfets with 7.5 um of gate length
(M2 and M5 at 2 um), 13 contacts and three diffusion breaks (four chains is the least
for this netlist) make 12.08 um, plus 0.17 each side. Every pfet sits over an nfet of
its own gate net and is linked to it in the channel (M3a/M3b over M6, M8/M1a/M1b over
the 2 um M2, M4 over M5, M7 over M9, M11 over M13, M12 over M14, M15/M17 over
M16/M18), so the p row needs no room of its own. D is at the far left, so only SN
runs past its pin; the cell has its own pad row at 1.19 and a thin met1 row at 0.82
for CLK (M10's pad to M2's). M1 and M3 are two 0.84 fingers each; the hand CDL keeps
them as single 1.68 devices (netgen merges parallel fingers), so the CDL is unchanged.
LKP's wiring: M9/M7 strap to M5's pad and M8's contact on met1 RL, then RU to M13's pad.

Clock pin gate area (LEF ANTENNAGATEAREA): 1.428 um2 (M1 2 x 0.84 x 0.15, M8
0.84 x 0.15, M2 0.42 x 2, M10 0.42 x 0.5), against 1.379 for `yafl__tspc17v2_1` and
0.159 for `dfxtp_1`.

Checks (both cells): `drc_magic_taps`, `drc_klayout_taps`, `lvs`, `lef`,
router pin access (`pinaccess`), `drc_magic_array` / `drc_klayout_array` with every
cell, `pex_tt`, `pex_ss` (32/32 bits): pass. Corner verdicts on the R+C extracted
netlist (`corner_deck.py --verdict`, pattern40, 5 fF on Q, 0.5 V): yafl__tspc18_1
passes all 15 corners at their targets (tt 25 C 2 MHz, ss 25 C 500 kHz, ss -40 C
20 kHz, every other corner 10 kHz), static hold ok at each; so does yafl__tspc18_2
(same bench, 5 fF).

Full ladder of yafl__tspc18_1 on the extraction (what `make corners` records: the
highest clock with every clock below passing; static hold ok at every corner), beside
the CDL's from "Results" above:

| model | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt | 50k (CDL 100k) | 2M (2M) | 10M (10M) |
| ss | 20k (20k) | 1M (1M) | 5M (10M) |
| ff | 200k (200k) | 5M (5M) | 10M (10M) |
| sf | 10k (10k) | 500k (1M) | 10M (10M) |
| fs | 200k (500k) | 2M (5M) | 10M (10M) |

yafl__tspc18_2, the same ladder (static hold ok at every corner):

| model | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt | 50k | 2M | 10M |
| ss | 20k | 1M | 5M |
| ff | 200k | 5M | 10M |
| sf | 10k | 500k | 10M |
| fs | 200k | 1M | 10M |

Characterisation at tt 25 C (`make build/char/tt/<cell>/results.json`, input slew
60 ns): CLK to Q rise/fall 163.4/214.7 ns at 2 fF (X1) and 176.4/236.5 ns at 4 fF
(X2); C(CLK) 9.7 fF (TSPC17-V2 X1: 166.2/197.7 ns, 9.2 fF).

Not yet regenerated for the new cells (too long for this task): `reports/corners.md`
(`make corners`: its input stamp now includes the two netlists, so the
`corners_report` check is stale until it is re-made), the Monte Carlo table, the
characterisation and vmin reports, and the README's cell table.
`reports/clocked.md` is re-made (4 of 18 clocked, M1 M2 M8 M10).

What the sizing work asked of a layout: M2 and M5 are 2 um long; the rising-edge
race wants little capacitance on LKP and enough on SP/P1; +1 fF on every internal node
still passes every corner on the CDL.

Checks run on the CDL (no layout needed): `bash checks/check.sh sch_tt yafl__tspc18_1`
and `sch_ss` pass (32/32 bits, levels < 10 % / > 90 % of 0.5 V, matching the .v model).

## Reproduce

```
make build/models/sky130_slim.lib.spice
python3 checks/corner_deck.py --verdict 2e6 cells/yafl__tspc18_1/yafl__tspc18_1.cdl yafl__tspc18_1 tt 25 0.5 tests/cases/pattern40.txt build/x/deck.sp build/x/results
OMP_NUM_THREADS=1 ngspice -b build/x/deck.sp      # then: grep '^[RS]' build/x/results
```
(targets per corner as in checks/corner_report.py; without `--verdict` the full ladder.)
