# Up-shifters: yafl__lsup_{1,2,4} and yafl__lsupen_{1,2,4}

0.5 V island signal A to the 1.8 V `sky130_fd_sc_hd` row, in one 2.72 um row.
Generator: `gen/lsup.tcl` (topologies `lsup` and `lsupen`, drive 1/2/4 scales the
output fingers). Checks: `checks/crossing_*` and `tests/checks.d/crossing.sh`.

| cell | function | sites | area (um²) | devices |
|---|---|---|---|---|
| `yafl__lsup_1` | X = A | 14 | 17.52 | 12 |
| `yafl__lsup_2` | X = A | 15 | 18.77 | 14 |
| `yafl__lsup_4` | X = A | 17 | 21.27 | 18 |
| `yafl__lsupen_1` | X = A & EN | 17 | 21.27 | 14 |
| `yafl__lsupen_2` | X = A & EN | 18 | 22.52 | 16 |
| `yafl__lsupen_4` | X = A & EN | 19 | 23.77 | 20 |

Kit reference: `sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1` is 35.03 um² (6.44 x 5.44, double height; the `_4` is 40.04 um²),
and gives no output below VDDL = 0.9 V.

## Pins

| pin | domain | layer | note |
|---|---|---|---|
| A | 0.5 V (island) | li1 | **source-driven**: A's driver sinks D2's charge on a falling edge (see below) |
| EN (lsupen) | 1.8 V | li1 | active high; EN = 0 clamps X to 0 |
| X | 1.8 V | li1 | |
| VDDL | island supply | **met2**, full cell width at y 0.34–0.68 um | LEF `USE POWER`; shifters side by side join by abutment; no VDDL shape touches a rail |
| VPWR, VGND, VPB, VNB | 1.8 V row | as every kit cell | |

**No VDDL nwell and no VDDL tap.** VDDL drives only the gate of MN2; the cell has no
pfet on VDDL, so the row nwell is the template's, unbroken, and nothing needs a VDDL
n-tap. VDDL draws no DC current (gate only).

## Circuit

```
 MN1  D1 <- A      nfet_01v8_lvt 0.42/0.5   gate-driven by A
 MN2  D2 <- VDDL   nfet_01v8_lvt 0.42/0.5   source on A, gate on VDDL: on while A=0,
                                            off while A=VDDL (an inverter without pfet)
 D1 pull-up: VPWR - G2 (gate D2) - N1 - G1 (gate D1, L 0.3) - D1     all pfet_01v8_hvt
 D2 pull-up: VPWR - G4 (gate D1) - N2 - G3 (gate D2, L 0.3) - D2
 W = not D1, Y = not W (0.42/0.42), X = not Y (0.55/0.84 per finger, drive fingers)
 lsupen:  MF (nfet_01v8, gate EN) foots MN1;  PF (pfet_01v8_hvt, gate EN) pulls D1 to VPWR
```

Why this topology: the kit's lsbuf is a cross-coupled pair whose pull-up the 0.5 V
input must overpower; at 0.5 V an lvt nfet gives tens of nA against an hvt pfet at
Vsg = 1.8 V, so it never flips. Here the input nfet that turns on only ever pulls against
a **diode-connected** pfet (G1 or G3; the pfet above it is on). A diode does not fight,
it mirrors the input current into the other node (G4 or G2, gain about 2 from the longer
diode). That node rises, turns off the diode's series pfet, and the pulled node falls to 0.
In both steady states every path from VPWR holds a pfet with Vsg near 0: leakage only.
The output is taken from D1, which swings first in both directions; W keeps the output
load off D1, whose high level is a diode level (1.2–1.5 V).

The second input device is **source-driven** (gate VDDL, source A) instead of an inverter
on VDDL: a VDDL pfet would need its own nwell 1.27 um from the row nwell on both sides
(about 8 sites more, and a VDDL tap). The price is that A's driver must sink D2's charge
(some tens of nA for some tens of ns) on a falling edge. All benches therefore drive A
from an island drive-1 output stage (nfet_01v8_lvt 0.42/0.15, pfet_01v8 0.84/0.15, on
VDDL), as the flops' Q stage.

## Figures (R+C extraction, 25 °C, VPWR 1.8 V, VDDL 0.5 V, X load 5 fF per drive)

From `make crossing-table` (the `crossing_pex_*` checks). Delays are from A at 50 % to X at
0.9 V. Energies are the cell's own, from all its pins, over the 2 us after each edge, load
included. Static currents are DC steady states (|I(VPWR)| + |I(VDDL)| + |I(A)|). VDDL min
is the lowest VDDL down to which every point of the sweep (0.5 to 0.15 V, step 0.025 V) still
gives X ≥ 1.71 V and ≤ 0.09 V within each 2 us half period (half of the island's 250 kHz clock).

| cell | corner | X high (V) | X low (V) | A->X rise (ns) | A->X fall (ns) | E rise / fall (fJ) | I static A=0 / A=VDDL (pA) | EN=0 I max (pA) | VDDL min (V) |
|---|---|---|---|---|---|---|---|---|---|
| yafl__lsup_1 | tt | 1.800 | 0.0000 | 59 | 80 | 138 / 195 | 272 / 73 | - | 0.35 |
| yafl__lsup_1 | ss | 1.800 | 0.0000 | 133 | 605 | 80 / 296 | 45 / 22 | - | 0.475 |
| yafl__lsup_2 | tt | 1.800 | 0.0000 | 59 | 80 | 155 / 199 | 275 / 75 | - | 0.35 |
| yafl__lsup_2 | ss | 1.800 | 0.0000 | 133 | 606 | 95 / 304 | 48 / 23 | - | 0.475 |
| yafl__lsup_4 | tt | 1.800 | 0.0000 | 60 | 81 | 195 / 205 | 282 / 78 | - | 0.35 |
| yafl__lsup_4 | ss | 1.800 | 0.0000 | 133 | 607 | 140 / 325 | 54 / 27 | - | 0.475 |
| yafl__lsupen_1 | tt | 1.800 | 0.0000 | 61 | 82 | 138 / 199 | 209 / 77 | 19 | 0.35 |
| yafl__lsupen_1 | ss | 1.800 | 0.0000 | 137 | 620 | 86 / 303 | 35 / 26 | 19 | 0.475 |
| yafl__lsupen_2 | tt | 1.800 | 0.0000 | 61 | 82 | 154 / 202 | 212 / 79 | 23 | 0.35 |
| yafl__lsupen_2 | ss | 1.800 | 0.0000 | 137 | 621 | 102 / 313 | 38 / 28 | 22 | 0.475 |
| yafl__lsupen_4 | tt | 1.800 | 0.0000 | 61 | 82 | 211 / 230 | 219 / 82 | 29 | 0.35 |
| yafl__lsupen_4 | ss | 1.800 | 0.0000 | 137 | 622 | 143 / 329 | 44 / 31 | 28 | 0.475 |

The slow ss fall is the driver's: the drive-1 island stage (lvt at L = 0.15, about 12 nA
at ss) sinks D2 through MN2. With an ideal input instead (measured once, not a check),
`yafl__lsup_1` gives 20/10 ns (tt) and 39/26 ns (ss), and VDDL min 0.325 V (tt) and 0.35 V (ss).

Enable shifter with EN = 0: X ≤ 0.09 V (in fact < 30 nV) with A = 0, A = VDDL, VDDL = 0 V,
A toggling, and A connected only through 1 Gohm to a source swept 0–1.8 V (VDDL 0.5 V and
0 V); the row current stays below 30 pA in all of these, and the floating A draws below
5 pA from its source. With EN = 0, D1 is held at VPWR (PF) and MN1 is footed off (MF); D2 is
then left to leakage, which is harmless: it only gates G2 and G3, whose series partners G1
and G4 (gate D1 = VPWR) are off, and it does not reach the output.

## What the checks prove, and their planted faults

| check | proves | planted fault (must fail with exit 1) |
|---|---|---|
| `crossing_pex_{tt,ss}_<cell>` | levels, delays, energy, static < 1 nA, VDDL sweep; lsupen clamp | every contact of D1 removed (`fault_cut_sim`); 1 Gohm VPWR leak in the bench (`fault_leak_sim`); EN left high in the clamp tests (`fault_clamp_sim`) |
| `crossing_sch_{tt,ss}_<cell>_1` | the same on the hand CDL | — (same judge as above) |
| `crossing_rails` | no VDDL shape touches a rail (Magic net selection from the VDDL label) | VDDL moved onto the VPWR rail (`fault_vddl_rails`) |
| `lvs_<cell>` | layout = hand CDL | VDDL moved onto the VPWR rail (`fault_vddl_lvs`) |
| `crossing_lef_<cell>` | VDDL a POWER pin on met2, full width at y 0.34–0.68, off the rails | VDDL moved onto the VPWR rail, its LEF (`fault_vddl_lef`) |
| `crossing_model_<cell>` | Verilog model = X = A (& EN), with and without power pins | expected function inverted (`fault_model`) |
