#!/usr/bin/env python3
"""Write one ngspice deck that runs a flop's corner sweep at one process corner
and temperature: the random pattern at every clock of a ladder, then the
static-hold test.  One ngspice session per cell and corner (the model load is
most of a short run's cost); checks/corner_sweep.sh runs the decks.

usage: corner_deck.py [--mc N CLOCK_HZ SEED | --verdict TARGET_HZ] NETLIST SUBCKT MODEL TEMP_C VDD PATTERN OUT_DECK OUT_RESULTS [CLOAD_F]

--verdict: the ladder stops at TARGET_HZ (the CI check: does the flop work at
every clock up to the corner's target?); the full ladder runs in `make corners`.
--mc: Monte Carlo instead of the sweep: MODEL is a mismatch section of the
kit's library (tt_mm, ss_mm: MC_MM_SWITCH=1), and each of N samples re-reads
the circuit (`reset` draws new AGAUSS values) and runs the pattern at CLOCK_HZ;
ngspice's seed is SEED, so a run repeats.  Results: C <clock>, then
M <sample> <nbad> <nmid>.

Pattern (the rule of pattern_deck.py): bit k settles mid CLK-low before rising
edge k+1 and flips to its opposite 0.3 period after that edge; Q is sampled 2 %
of a period before edge k+2 and must be a full level (< 0.1 or > 0.9 VDD) equal
to bit k.  Edges are 1 % of the period.

Ladder: LADDER below, every clock run in turn from the slowest (one tran of
~4200 steps each, whatever the clock) up to the first that fails.  No search: a TSPC flop's races depend on the edge rate,
so passing at a clock does not imply passing at a slower one (a sizing that
passed at 10 kHz and 2 MHz lost the rising-edge race at 250 kHz, 40 ns edges).
The result is the highest clock below which every clock passes
(checks/corner_report.py); the static-hold test covers stopped clocks.

Static hold (after the ladder): clock at 10 kHz with 1 % edges, for each value
b in 1, 0: capture b; stop CLK high for 1 ms while D toggles every 100 us; stop
CLK low for 1 ms while D toggles; Q must stay b (full level) at the end of
each stop.  Then the next edge captures the new value.

Results, one line each:  R <freq> <nbad> <nmid>   (bits wrong, bits not a full level)
                         S <phase> <v(q)> <expected>  (static hold samples)
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OPTIONS = os.path.join(ROOT, "char", "ngspice_options.spice")
# the kit's model library: only our devices, cut from the PDK's combined library
# at build time (mk/models.mk, char/slimlib.py; equal to it bit for bit)
MODELS = os.path.join(ROOT, 'build', 'models', 'sky130_slim.lib.spice')
LADDER = [10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6]
HOLD = 1e-3          # each static stop
TOGGLE = 100e-6      # D toggles during a stop
SLOW = 10e3          # clock of the edges around the stops


def ports_of(netlist, subckt):
    text = open(netlist).read().replace("\n+", " ")
    for line in text.splitlines():
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == subckt:
            return [p for p in w[2:] if "=" not in p]
    sys.exit("corner_deck: subckt %s not found in %s" % (subckt, netlist))


def pattern_pwl(bits, vdd):
    """D as a PWL in units of the parameter per (re-read on every alterparam)."""
    tr = 0.01
    events, prev = [], bits[0]
    for k in range(len(bits)):
        events.append((k + 1.3, 1 - bits[k]))
        if k + 1 < len(bits):
            events.append((k + 1.75, bits[k + 1]))
    pts = ["0 %g" % (vdd * prev)]
    for t, v in events:
        pts.append("{%g*per} %g {%g*per} %g" % (t, vdd * prev, t + tr, vdd * v))
        prev = v
    return " ".join(pts)


def static_sources(vdd):
    """CLK and D of the static-hold run (absolute times) and its sample points."""
    per, tr = 1 / SLOW, 0.01 / SLOW
    clk, d, samples = [(0, 0)], [], []
    t = 0.0
    dval = 1
    d.append((0, vdd))

    def clk_edge(t0, v):
        clk.append((t0, vdd * (1 - v)))
        clk.append((t0 + tr, vdd * v))

    def d_set(t0, v):
        d.append((t0, d[-1][1]))
        d.append((t0 + tr, vdd * v))

    for b in (1, 0):
        # D = b settles half a period before the capture edge
        t += per / 2
        d_set(t, b)
        t += per / 2
        clk_edge(t, 1)                      # capture edge, CLK stops high
        n = int(HOLD / TOGGLE)
        for i in range(1, n):
            d_set(t + i * TOGGLE, (b + i) % 2)
        t += HOLD
        samples.append(("high_%d" % b, t - per / 50, b))
        clk_edge(t, 0)                      # CLK falls and stops low
        for i in range(1, n):
            d_set(t + i * TOGGLE, (b + i + 1) % 2)
        t += HOLD
        samples.append(("low_%d" % b, t - per / 50, b))
    t += per / 2
    fmt = lambda pts: " ".join("%.9g %g" % p for p in pts)
    return fmt(clk), fmt(d), samples, t


def run_pattern(n, ind):
    """Control lines: run the pattern at clock f (a const vector), count nbad/nmid."""
    body = [
        "let per = 1/f",
        "alterparam per = $&per",
        "reset",
        "let tstop = %g*per" % (n + 1.5),
        "let tmax = per/100",
        "tran $&tmax $&tstop uic",
        "let nbad = 0",
        "let nmid = 0",
        "let k = 0",
        "while k < %d" % n,
        "  let ts = (k+2)*per - 0.02*per",
        "  unlet qv",
        "  meas tran qv find v(q) at=$&ts",
        "  let b = bits[k]",
        "  if qv > 0.9*vdd",
        "    if b < 0.5",
        "      let nbad = nbad + 1",
        "    end",
        "  else",
        "    if qv < 0.1*vdd",
        "      if b > 0.5",
        "        let nbad = nbad + 1",
        "      end",
        "    else",
        "      let nmid = nmid + 1",
        "    end",
        "  end",
        "  let k = k + 1",
        "end",
    ]
    return [ind + x for x in body]


def main(a):
    mc = None
    ladder = LADDER
    if a[:1] == ["--verdict"]:
        try:
            target = float(a[1])
        except (IndexError, ValueError):
            sys.exit("corner_deck: --verdict TARGET_HZ must be a number")
        # every ladder clock up to the target, each run (no search): a flop's
        # races depend on the edge rate (1 % of the period), and a sizing that
        # passed at 10 kHz and 2 MHz lost the rising-edge race at 250 kHz
        ladder = sorted({f for f in LADDER if f <= target} | {target})
        a = a[2:]
    if a[:1] == ["--mc"]:
        if len(a) < 4:
            sys.exit(__doc__)
        try:
            mc = (int(a[1]), float(a[2]), int(a[3]))
        except ValueError:
            sys.exit("corner_deck: --mc N CLOCK_HZ SEED must be numbers, got %s" % a[1:4])
        a = a[4:]
    if len(a) < 8:
        sys.exit(__doc__)
    netlist, subckt, model, temp, vdd, pattern, deck, results = a[:8]
    cload = a[8] if len(a) > 8 else "5f"
    vdd = float(vdd)
    bits = [int(c) for c in open(pattern).read() if c in "01"]
    if len(bits) < 40:
        sys.exit("corner_deck: %s has %d bits, the sweep needs at least 40" % (pattern, len(bits)))
    conn = {"CLK": "clk", "D": "d", "Q": "q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    ports = ports_of(netlist, subckt)
    unknown = [p for p in ports if p.upper() not in conn]
    if unknown:
        sys.exit("corner_deck: unexpected ports %s" % unknown)
    inst = " ".join(conn[p.upper()] for p in ports)
    sclk, sd, ssamples, sstop = static_sources(vdd)
    res = os.path.abspath(results)
    n = len(bits)
    L = ["* corner sweep of %s at %s %s C, %g V" % (subckt, model, temp, vdd),
         ".lib %s %s" % (MODELS, model),
         ".include %s" % OPTIONS,
         ".include %s" % os.path.abspath(netlist),
         ".option num_threads=1",
         ".temp %s" % temp,
         ".param per=1e-4 mode=0",
         "Vdd vpwr 0 %g" % vdd,
         # the pattern sources (mode 0) and the static-hold sources (mode 1) sit on
         # nodes of their own; one DUT sees either through a B source
         "Vpclk pclk 0 pulse(0 %g {per-per/200} {per/100} {per/100} {per/2-per/100} {per})" % vdd,
         "Vpd pd 0 pwl(%s)" % pattern_pwl(bits, vdd),
         "Vsclk sclk 0 pwl(%s)" % sclk,
         "Vsd sd 0 pwl(%s)" % sd,
         "Bclk clk 0 V = mode*v(sclk) + (1-mode)*v(pclk)",
         "Bd d 0 V = mode*v(sd) + (1-mode)*v(pd)",
         "Xdut %s %s" % (inst, subckt),
         "Cload q 0 %s" % cload,
         ".control",
         "set noaskquit",
         "echo \"\" > %s" % res,
         "compose bits values %s" % " ".join(str(b) for b in bits),
         # (the last clock twice: ngspice 45 cannot index a one-element composed vector)
         "compose freqs values %s" % " ".join("%g" % f for f in ladder + ladder[-1:]),
         "let vdd = %g" % vdd,
         # control vectors made after a tran live in its plot; idx and the ladder
         # live in const (made before the first tran, kept by destroy all)
         ]
    if mc:
        L += ["setseed %d" % mc[2], "let f = %g" % mc[1], "echo C $&f >> %s" % res,
              "let s = 0", "while s < %d" % mc[0]]
        L += run_pattern(n, "  ")
        L += ["  echo M $&s $&nbad $&nmid >> %s" % res, "  destroy all", "  let s = s + 1", "end",
              "echo E done >> %s" % res, ".endc", ".end"]
        os.makedirs(os.path.dirname(os.path.abspath(deck)), exist_ok=True)
        with open(deck, "w") as f:
            f.write("\n".join(L) + "\n")
        return
    # every clock of the ladder in turn (no search: see LADDER)
    L += ["let idx = 0", "while idx < %d" % len(ladder), "  let f = freqs[idx]"]
    L += run_pattern(n, "  ")
    L += [
         "  echo R $&f $&nbad $&nmid >> %s" % res,
         # the first failing clock ends the ladder (the clocks above it do not
         # count); the verdict crosses `destroy all` in a shell variable
         "  let bad = nbad + nmid",
         "  set verdict = $&bad",
         "  destroy all",
         "  let bad = $verdict",
         "  if bad > 0",
         "    let idx = %d" % len(ladder),
         "  else",
         "    let idx = idx + 1",
         "  end",
         "end",
         # static hold: the DUT follows the stopped-clock sources
         "alterparam mode = 1",
         "reset",
         "tran %g %g uic" % (TOGGLE / 50, sstop)]
    for name, t, b in ssamples:
        L.append("meas tran s_%s find v(q) at=%.9g" % (name, t))
        L.append("echo S %s $&s_%s %d >> %s" % (name, name, b, res))
    L += ["echo E done >> %s" % res, ".endc", ".end"]
    os.makedirs(os.path.dirname(os.path.abspath(deck)), exist_ok=True)
    with open(deck, "w") as f:
        f.write("\n".join(L) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
