#!/usr/bin/env python3
"""Monte Carlo (mismatch) yields of the X1 flops (issue 10).

  mc_report.py report DIR CELL...      reports/mc.md on stdout from DIR/<cell>/<corner>_<seed>.res
  mc_report.py regen RES CELL CORNER REPORT
                                       a short re-run (CI: the first samples of seed 1):
                                       exit 0 if its failing samples are the ones REPORT
                                       (reports/mc.md) lists for seed 1 among them
  mc_report.py check RES...            exit 0 if no sample of RES failed
  mc_report.py stale REPORT TABLE CELL...
                                       the cells whose rows in REPORT were not made from
                                       today's inputs (their stamp differs or is missing):
                                       what `make mc` runs
  mc_report.py stamps REPORT TABLE CELL...
                                       exit 0 if every cell's rows are of today's inputs
                                       (CI: mc_stamps)

Reuse by content: each cell's rows carry a stamp, the sha256 of what its samples are
made from (its R+C netlist, the deck writer, simulator options, the pattern, the code
that cuts the model library, and the clocks it states in TABLE = reports/corners.md).
`report DIR REPORT TABLE CELL...` takes a cell's rows from DIR when DIR holds all its
seeds, else from REPORT when the stamp there is today's; anything else is an error.

Each .res is one checks/corner_deck.py --mc run: "C <clock>", lines
"M <sample> <nbad> <nmid>", then "E done".  A sample fails when any of the 40 bits
is wrong or not a full level.  ngspice draws a seed's samples in order, so the first
N samples of a run equal an N-sample run with the same seed, clock and netlist.
Yield interval: Clopper-Pearson, 95 % two-sided (exact, from the binomial CDF).
"""
import glob
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "checks"))
import corner_report  # noqa: E402
import stamp as char_stamp  # noqa: E402

SEEDS = int(os.environ.get("MC_SEEDS", "10"))     # chunks of 100 per cell and corner (mk/mc.mk)
# what a sample run is made from besides the netlist (mk/mc.mk MC_SRC; the model
# library by the code that cuts it, as char/stamp.py does)
SRC = ["checks/corner_deck.py", "char/ngspice_options.spice", "tests/cases/pattern40.txt", "char/slimlib.py"]


def stated(table, cell, corner):
    best, _ = corner_report.committed(table, cell, corner, "025")
    return min(best, corner_report.target(corner, "025"))


def cell_stamp(table, cell):
    """sha256 of a cell's Monte Carlo inputs: netlist, deck writer, options, pattern,
    model cut, and the clocks it states at tt and ss 25 C (TABLE)."""
    net = os.path.join(ROOT, "build", "ext", cell, cell + ".pex.spice")
    if not os.path.isfile(net):
        raise ValueError("%s missing (make ext)" % net)
    clocks = ["%s=%g" % (k, stated(table, cell, k)) for k in ("tt", "ss")]
    return char_stamp.digest(["mc", cell, "n=%d" % SEEDS] + clocks, SRC + [net])


def committed_stamp(report_path, cell):
    if os.path.isfile(report_path):
        for line in open(report_path):
            m = re.match(r"- (\S+) inputs: sha256 ([0-9a-f]{64})$", line.strip())
            if m and m.group(1) == cell:
                return m.group(2)
    return None


def committed_lines(report_path, cell):
    """(table rows, list lines) of CELL in REPORT"""
    rows = [l.rstrip("\n") for l in open(report_path) if l.startswith("| %s |" % cell)]
    lists = [l.rstrip("\n") for l in open(report_path) if re.match(r"- %s (tt|ss): " % re.escape(cell), l)]
    if len(rows) != 2 or len(lists) != 2:
        raise ValueError("%s: rows of %s not found" % (report_path, cell))
    return rows, lists


def read(path):
    """-> (clock or None, [sample ids], [failing sample ids])"""
    clock, samples, fails, done = None, [], [], False
    for line in open(path):
        w = line.split()
        if w[:1] == ["C"] and len(w) == 2:
            clock = float(w[1])
        elif w[:1] == ["M"] and len(w) == 4:
            s = int(float(w[1]))
            samples.append(s)
            if int(float(w[2])) + int(float(w[3])) > 0:
                fails.append(s)
        elif w == ["E", "done"]:
            done = True
    if not done:
        raise ValueError("incomplete results in %s" % path)
    return clock, samples, fails


def binom_cdf(k, n, p):
    """P(X <= k), X ~ Binomial(n, p), in log space (n up to a few thousand)."""
    if p <= 0:
        return 1.0
    if p >= 1:
        return 1.0 if k >= n else 0.0
    s = 0.0
    for i in range(0, k + 1):
        s += math.exp(math.lgamma(n + 1) - math.lgamma(i + 1) - math.lgamma(n - i + 1)
                      + i * math.log(p) + (n - i) * math.log1p(-p))
    return s


def solve(f, lo=0.0, hi=1.0):
    """root of a decreasing-in-p function f on [lo, hi] by bisection"""
    for _ in range(100):
        mid = (lo + hi) / 2
        if f(mid) > 0:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def cp_interval(x, n, alpha=0.05):
    """Clopper-Pearson interval for the failure probability, x failures of n."""
    lo = 0.0 if x == 0 else solve(lambda p: alpha / 2 - (1 - binom_cdf(x - 1, n, p)))
    hi = 1.0 if x == n else solve(lambda p: binom_cdf(x, n, p) - alpha / 2)
    return lo, hi


def fmt_clock(f):
    return "%g MHz" % (f / 1e6) if f >= 1e6 else "%g kHz" % (f / 1e3)


def fresh(d, cell):
    """True when DIR holds every seed of CELL at tt and ss (a complete make mc run)."""
    return all(os.path.isfile(os.path.join(d, cell, "%s_%d.res" % (k, n)))
               for k in ("tt", "ss") for n in range(1, SEEDS + 1))


def report(d, cells, report_path, table):
    out = ["# Monte Carlo mismatch yield of the X1 flops (issue 10)", "",
           "Generated by `make mc` (mk/mc.mk); do not edit. The kit's mismatch models",
           "(sections tt_mm / ss_mm of sky130.lib.spice, MC_MM_SWITCH=1; ngspice draws new",
           "AGAUSS values at each `reset`), R+C extraction, 0.5 V, 25 C, 5 fF on Q, gmin 1e-15.",
           "Each sample clocks the 40-bit pattern (tests/cases/pattern40.txt) at the clock the",
           "flop states at that corner (reports/corners.md, capped at the issue's target: tt",
           "2 MHz, ss 500 kHz) and fails on any wrong bit or a level between 10 % and 90 % of",
           "VDD. Samples come in chunks of 100, one ngspice run each, seeded by the chunk number.",
           "Yield interval: Clopper-Pearson, 95 %. CI re-runs the first 10 samples of seed 1",
           "(mc_tt_*, mc_ss_*) and must find the failures listed below among them.", "",
           "| cell | corner | clock | samples | failures | yield | 95 % interval |",
           "|---|---|---|---|---|---|---|"]
    lists, stamps = [], []
    for c in cells:
        st = cell_stamp(table, c)
        stamps.append("- %s inputs: sha256 %s" % (c, st))
        if not fresh(d, c):
            if committed_stamp(report_path, c) != st:
                raise ValueError("%s: no complete run in %s and %s has no rows of today's inputs "
                                 "(run make mc)" % (c, d, report_path))
            rows, ls = committed_lines(report_path, c)
            out += rows
            lists += ls
            continue
        for corner in ("tt", "ss"):
            files = glob.glob(os.path.join(d, c, "%s_*.res" % corner))
            seed = lambda p: int(re.search(r"_(\d+)\.res$", p).group(1))
            files.sort(key=seed)
            if not files:
                raise ValueError("no results for %s %s in %s" % (c, corner, d))
            n, failed, clocks = 0, [], set()
            for r in files:
                clk, samples, fails = read(r)
                clocks.add(clk)
                n += len(samples)
                failed += ["%d:%d" % (seed(r), s) for s in fails]
            if len(clocks) != 1 or None in clocks:
                raise ValueError("%s %s: runs at clocks %s" % (c, corner, sorted(map(str, clocks))))
            f = len(failed)
            lo, hi = cp_interval(f, n)
            out.append("| %s | %s 25 C | %s | %d | %d | %.2f %% | %.2f-%.2f %% |" % (
                c, corner, fmt_clock(clocks.pop()), n, f, 100.0 * (n - f) / n,
                100 * (1 - hi), 100 * (1 - lo)))
            per_seed = {}
            for t in failed:
                per_seed.setdefault(int(t.split(":")[0]), []).append(int(t.split(":")[1]))
            lists.append("- %s %s: failures per seed %s; seed 1 fails at %s" % (
                c, corner, " ".join("%d:%d" % (seed(r), len(per_seed.get(seed(r), []))) for r in files),
                " ".join(map(str, per_seed.get(1, []))) or "none"))
    out += ["", "Failures per seed (seed:count), and the failing samples of seed 1:", ""] + lists
    out += ["", "Input stamp of each cell's rows (`make mc` re-runs a cell whose inputs changed, and",
            "keeps the rows of the others; `mc_stamps` fails on a stale one):", ""] + stamps
    return "\n".join(out)


def listed(report_path, cell, corner):
    """failing samples REPORT lists for CELL at CORNER, as (seed, sample) pairs"""
    if not os.path.isfile(report_path):
        raise ValueError("%s missing (run make mc)" % report_path)
    for line in open(report_path):
        m = re.match(r"- (\S+) (tt|ss): .*; seed 1 fails at (.*)$", line.strip())
        if m and m.group(1) == cell and m.group(2) == corner:
            return set() if m.group(3) == "none" else {(1, int(x)) for x in m.group(3).split()}
    raise ValueError("%s lists no %s %s" % (report_path, cell, corner))


def main(a):
    try:
        if len(a) >= 2 and a[0] == "check":
            n = f = 0
            for r in a[1:]:
                _, samples, fails = read(r)
                n, f = n + len(samples), f + len(fails)
            print("mc: %d of %d samples failed" % (f, n))
            return 0 if (n > 0 and f == 0) else 1
        if len(a) == 5 and a[0] == "regen":
            res, cell, corner, rep = a[1:]
            clk, samples, fails = read(res)
            want = sorted(s for seed, s in listed(rep, cell, corner) if seed == 1 and s in samples)
            same = sorted(fails) == want
            print("mc: %s %s at %s, samples %d-%d of seed 1: failing %s, %s says %s: %s" % (
                cell, corner, fmt_clock(clk), min(samples), max(samples), fails or "none", rep,
                want or "none", "same" if same else "DIFFERENT"))
            return 0 if same and samples else 1
        if len(a) >= 5 and a[0] == "report":
            print(report(a[1], a[4:], a[2], a[3]))
            return 0
        if len(a) >= 4 and a[0] in ("stale", "stamps"):
            rep, table, cells = a[1], a[2], a[3:]
            old = [c for c in cells if committed_stamp(rep, c) != cell_stamp(table, c)]
            if a[0] == "stale":
                print(" ".join(old))
                return 0
            for c in cells:
                print("mc: %s rows %s" % (c, "STALE (run make mc)" if c in old else "of today's inputs"))
            return 1 if old else 0
    except ValueError as e:
        print("mc_report: %s" % e, file=sys.stderr)
        return 2
    sys.exit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
