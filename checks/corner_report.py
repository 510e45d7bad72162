#!/usr/bin/env python3
"""Corner sweep verdicts and the table reports/corners.md (issue 10).

  corner_report.py check RESDIR CELL      exit 0 if CELL meets the targets at every corner
  corner_report.py checkone RES MODEL TEMP  one corner's verdict run: exit 0 if it
                                          passes the corner's target and the static hold
  corner_report.py stated CELL MODEL TEMP TABLE   the clock CELL states there (its
                                          table entry, capped at the target; Monte Carlo)
  corner_report.py statedres RES MODEL TEMP       the same from the sweep's result file
                                          (make mc: each cell waits for its own corners only)
  corner_report.py regen RES MODEL TEMP CELL TABLE
                                          one corner re-run up to its target (CI): exit 0
                                          if it gives what TABLE (reports/corners.md) says
                                          for CELL there, below the target or not
  corner_report.py report RESDIR [TABLE] CELL...  the Markdown table on stdout, each
                                          row stamped with the hash of its inputs; a
                                          cell without results in RESDIR keeps its row
                                          of TABLE when that row's stamp is today's
  corner_report.py stale TABLE CELL...    the cells whose row is not of today's inputs
  corner_report.py stamps TABLE CELL...   exit 1 if there is one (CI: corners_report)
  corner_report.py stamp CELL...          that hash (netlists, deck writer, options,
                                          pattern), for the check that the committed
                                          table is not stale

RESDIR/<cell>/<model>_<temp>.res are written by checks/corner_deck.py decks
(mk/corners.mk).  A corner passes when the highest clock below which every
clock of the ladder passes is at least the corner's target and the static-hold samples
all hold full levels.  Exit 2 when results are missing or malformed.
"""
import os
import sys

MODELS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [("n40", -40), ("025", 25), ("125", 125)]
# targets of issue 10 (Hz); every other corner: 10 kHz
TARGET = {("tt", "025"): 2e6, ("ss", "025"): 500e3, ("ss", "n40"): 20e3}
OTHER = 10e3
VDD = 0.5            # the island supply the decks run at (mk/corners.mk)
CORNERS = [(m, t) for m in MODELS for t, _ in TEMPS]


def target(m, t):
    return TARGET.get((m, t), OTHER)


def read(path):
    """-> (highest passing clock or 0, [clocks run], static ok, [static failures])"""
    if not os.path.isfile(path):
        raise ValueError("missing %s (run make corners)" % path)
    runs, static, done = {}, [], False
    for line in open(path):
        w = line.split()
        if not w:
            continue
        if w[0] == "R" and len(w) == 4:
            runs[float(w[1])] = int(float(w[2])) + int(float(w[3]))
        elif w[0] == "S" and len(w) == 4:
            static.append((w[1], float(w[2]), int(w[3])))
        elif w[0] == "E" and w[1:] == ["done"]:
            done = True
    if not done or not runs or len(static) != 4:
        raise ValueError("incomplete results in %s" % path)
    # the highest clock below which every clock run passes (a pass above a
    # failing clock does not count: races depend on the edge rate)
    best = 0.0
    for f in sorted(runs):
        if runs[f] > 0:
            break
        best = f
    fails = [n for n, v, b in static if not ((v > 0.9 * VDD) if b else (v < 0.1 * VDD))]
    return best, sorted(runs), not fails, fails


def fmt(f):
    if f == 0:
        return "none"
    for div, unit in ((1e6, "M"), (1e3, "k")):
        if f >= div:
            x = f / div
            return ("%g" % x) + unit
    return "%g" % f


def verdict(resdir, cell):
    rows, ok = [], True
    for m, t in CORNERS:
        best, runs, sok, sfails = read(os.path.join(resdir, cell, "%s_%s.res" % (m, t)))
        good = best >= target(m, t) and sok
        ok &= good
        rows.append((m, t, best, sok, sfails, good))
    return ok, rows


def parse(entry):
    """A table entry ('1M', '**10k***', 'none*') -> (clock in Hz, static ok)."""
    e = entry.strip()
    if e.startswith("**") and e.endswith("**") and len(e) > 4:
        e = e[2:-2]                      # bold: below its target
    sok = not e.endswith("*")
    e = e.rstrip("*")
    if e == "none":
        return 0.0, sok
    mult = {"M": 1e6, "k": 1e3}.get(e[-1:], 1.0)
    try:
        return float(e[:-1] if e[-1:] in "Mk" else e) * mult, sok
    except ValueError:
        raise ValueError("unreadable table entry %r" % entry)


def committed(table, cell, m, t):
    """What the committed table says for CELL at corner (m, t)."""
    if not os.path.isfile(table):
        raise ValueError("%s missing (run make corners)" % table)
    for line in open(table):
        w = [x.strip() for x in line.strip().strip("|").split("|")]
        if w and w[0] == cell and len(w) == len(CORNERS) + 2:
            return parse(w[1 + CORNERS.index((m, t))])
    raise ValueError("%s has no row for %s" % (table, cell))


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REF = "sky130_fd_sc_hd__dfxtp_1"


def stamp(cells):
    """sha256 over every input of the rows of CELLS, by content (paths relative to the
    repo): the deck writer, options, model cut, pattern and each cell's netlist.  One
    cell's row carries stamp([cell]); `make corners` re-runs only a cell whose stamp
    changed and keeps the others' rows."""
    import hashlib
    files = ["checks/corner_deck.py", "char/ngspice_options.spice", "char/slimlib.py",
             "tests/cases/pattern40.txt"]
    for c in cells:
        files.append("build/char/ref/ext/%s.pex.spice" % c if c == REF else "build/ext/%s/%s.pex.spice" % (c, c))
    h = hashlib.sha256()
    for f in files:
        p = os.path.join(ROOT, f)
        if not os.path.isfile(p):
            raise ValueError("stamp: %s missing (run make)" % f)
        h.update(f.encode() + b"\0" + hashlib.sha256(open(p, "rb").read()).hexdigest().encode() + b"\n")
    return h.hexdigest()


def committed_stamp(table, cell):
    """the stamp TABLE gives CELL's row, or None"""
    if os.path.isfile(table):
        for line in open(table):
            w = line.split()
            if len(w) == 4 and w[0] == "-" and w[1] == cell and w[2] == "sha256":
                return w[3]
    return None


def committed_row(table, cell):
    for line in open(table):
        if line.startswith("| %s |" % cell):
            return line.rstrip("\n")
    raise ValueError("%s has no row for %s" % (table, cell))


def fresh(resdir, cell):
    """True when RESDIR holds a result of CELL at every corner (a make corners run)."""
    return all(os.path.isfile(os.path.join(resdir, cell, "%s_%s.res" % (m, t))) for m, t in CORNERS)


def main(a):
    if len(a) >= 3 and a[0] in ("stale", "stamps"):
        # stale TABLE CELL...: the cells whose row is not of today's inputs (make corners
        # runs them); stamps TABLE CELL...: exit 1 if there is one (CI: corners_report)
        try:
            old = [c for c in a[2:] if committed_stamp(a[1], c) != stamp([c])]
        except ValueError as e:
            print("corner_report: %s" % e, file=sys.stderr)
            return 2
        if a[0] == "stale":
            print(" ".join(old))
            return 0
        for c in a[2:]:
            print("corners: %s row %s" % (c, "STALE (run make corners)" if c in old else "of today's inputs"))
        return 1 if old else 0
    if len(a) >= 1 and a[0] == "stamp":
        try:
            print(stamp(a[1:]))
            return 0
        except ValueError as e:
            print("corner_report: %s" % e, file=sys.stderr)
            return 2
    if len(a) == 4 and a[0] == "checkone":
        try:
            res, m, t = a[1], a[2], a[3]
            best, runs, sok, sfails = read(res)
        except ValueError as e:
            print("corner_report: %s" % e, file=sys.stderr)
            return 2
        good = best >= target(m, t) and sok
        print("%s %s C: passes %s (target %s), static hold %s: %s" % (
            m, t.replace("n", "-"), fmt(best) if best else "no clock", fmt(target(m, t)),
            "ok" if sok else "FAIL " + " ".join(sfails), "pass" if good else "FAIL"))
        return 0 if good else 1
    if len(a) == 5 and a[0] == "stated":
        # the clock a flop states at a corner: its table entry, capped at the target
        try:
            best, sok = committed(a[4], a[1], a[2], a[3])
        except ValueError as e:
            print("corner_report: %s" % e, file=sys.stderr)
            return 2
        if best <= 0:
            print("corner_report: %s works at no clock at %s %s (%s)" % (a[1], a[2], a[3], a[4]), file=sys.stderr)
            return 2
        print("%g" % min(best, target(a[2], a[3])))
        return 0
    if len(a) == 4 and a[0] == "statedres":
        # what `stated` reads from the table, read from the result the table is made from
        try:
            best, runs, sok, sfails = read(a[1])
        except ValueError as e:
            print("corner_report: %s" % e, file=sys.stderr)
            return 2
        if best <= 0:
            print("corner_report: %s works at no clock" % a[1], file=sys.stderr)
            return 2
        print("%g" % min(best, target(a[2], a[3])))
        return 0
    if len(a) == 6 and a[0] == "regen":
        try:
            res, m, t, cell, table = a[1:]
            best, runs, sok, sfails = read(res)
            was_best, was_sok = committed(table, cell, m, t)
        except ValueError as e:
            print("corner_report: %s" % e, file=sys.stderr)
            return 2
        # the re-run stops at the target: compare what lies at or below it
        tgt = target(m, t)
        now, was = (min(best, tgt), sok), (min(was_best, tgt), was_sok)
        show = lambda v: "%s%s" % (fmt(v[0]), "" if v[1] else " static FAIL")
        print("%s %s %s C: re-run %s, %s says %s (capped at the target %s): %s; target %s" % (
            cell, m, t.replace("n", "-"), show(now), table, show(was), fmt(tgt),
            "same" if now == was else "DIFFERENT", "met" if (best >= tgt and sok) else
            "NOT met (reports/unmet.md)"))
        return 0 if now == was else 1
    if len(a) < 3 or a[0] not in ("check", "report"):
        sys.exit(__doc__)
    mode, resdir, cells = a[0], a[1], a[2:]
    table = None
    if mode == "report" and cells and cells[0].endswith(".md"):
        table, cells = cells[0], cells[1:]
    try:
        if mode == "check":
            ok, rows = verdict(resdir, cells[0])
            for m, t, best, sok, sfails, good in rows:
                print("%-3s %4s C  max %-6s (target %-5s) static %-4s %s" % (
                    m, t.replace("n", "-"), fmt(best), fmt(target(m, t)),
                    "ok" if sok else "FAIL", "pass" if good else "FAIL " + " ".join(sfails)))
            print("corners: %s %s at all %d corners" % (cells[0], "passes" if ok else "FAILS", len(rows)))
            return 0 if ok else 1
        out = ["# Flops across corners (issue 10)", "",
               "Generated by `make corners` (mk/corners.mk, checks/corner_deck.py); do not edit.",
               "R+C extraction, 0.5 V, 5 fF on Q, gmin 1e-15, the 40-bit random pattern",
               "(tests/cases/pattern40.txt), clock edges 1 % of the period. Each entry is the",
               "highest clock of the ladder 10k-20k-50k-100k-200k-500k-1M-2M-5M-10M Hz up to which every",
               "clock (each one run) gives every bit right and a full level.",
               "`*` marks a failed static-hold test (clock stopped high, then low, 1 ms each",
               "with D toggling every 100 us). Targets: tt 25 C >= 2M, ss 25 C >= 500k,",
               "ss -40 C >= 20k, every other corner >= 10k; **bold** = below its target.",
               "CI re-runs corners up to their target (corner_* checks: the re-run must give",
               "this table's entry) and checks that each row's inputs are unchanged",
               "(corners_report, by the stamps below the table).", ""]
        head = ["cell"] + ["%s %s" % (m, t.replace("n", "-").lstrip("0") or "0") for m, t in CORNERS] + \
               ["corners passed"]
        out.append("| " + " | ".join(head) + " |")
        out.append("|" + "---|" * len(head))
        stamps = []
        for c in cells:
            st = stamp([c])
            stamps.append("- %s sha256 %s" % (c, st))
            if not fresh(resdir, c):
                # reuse by content: the committed row, when it was made from today's inputs
                if table is None or committed_stamp(table, c) != st:
                    raise ValueError("%s: no results at every corner in %s and no row of today's "
                                     "inputs in %s (run make corners)" % (c, resdir, table))
                out.append(committed_row(table, c))
                continue
            ok, rows = verdict(resdir, c)
            cols = []
            for m, t, best, sok, sfails, good in rows:
                s = fmt(best) + ("" if sok else "*")
                cols.append(s if good else "**%s**" % s)
            cols.append("%d/%d" % (sum(r[5] for r in rows), len(rows)))
            out.append("| " + " | ".join([c] + cols) + " |")
        out += ["", "Input stamp of each row (the deck writer, options, model cut, pattern and the",
                "cell's R+C netlist; `make corners` re-runs a cell whose stamp changed and keeps",
                "the other rows):", ""] + stamps
        print("\n".join(out))
        return 0
    except ValueError as e:
        print("corner_report: %s" % e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
