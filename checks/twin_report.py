#!/usr/bin/env python3
"""Our 0.5 V logic gates beside their sky130_fd_sc_hd twins: reports/gates_twins.md.

  twin_report.py report RESDIR CELL...     the Markdown report on stdout (RESDIR/<corner>/
                                           results.txt from checks/twin_deck.py decks),
                                           stamped with the hash of its inputs
  twin_report.py stamp CELL...             that hash (for the check that the committed
                                           report is not stale)
  twin_report.py stamp-with CELL=NETLIST CELL...
                                           the same with one of our netlists replaced
                                           (the planted-fault check)
  twin_report.py regen RESULTS TABLE       a re-run of some gates at one corner: exit 0 if
                                           every number it gives equals TABLE's, 1 if one
                                           differs, 2 if results or table rows are missing

Targets (issue 13): at tt 25 C 0.5 V, fanout of 4 of itself, each tpd (rise and fall)
of the kit twin at least 10x ours; ours works at ss -40 C (full levels in the transient
and in every DC state, finite delays); our sites at most 1.25x the twin's.
"""
import hashlib
import os
import sys

import twin_deck as D

ROOT = D.ROOT
SITE = 0.46
KITLEF = os.path.join(D.PDK, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
SPEED, AREA = 10.0, 1.25
CNAME = {"tt": "tt 25 C", "ss": "ss 25 C", "ss_n40": "ss -40 C"}


def pairs(cells):
    """([(cell, twin)], [(cell, reason)])"""
    got, skip = [], []
    for c in cells:
        t, why = D.twin(c)
        (got.append((c, t)) if t else skip.append((c, why)))
    return got, skip


def lef_width(path, macro):
    cur = None
    for line in open(path):
        w = line.split()
        if len(w) >= 2 and w[0] == "MACRO":
            cur = w[1]
        elif cur == macro and len(w) >= 4 and w[0] == "SIZE":
            return float(w[1])
    raise ValueError("no SIZE of %s in %s" % (macro, path))


def sites(cell, t):
    return (round(lef_width(os.path.join(ROOT, "cells", cell, cell + ".lef"), cell) / SITE),
            round(lef_width(KITLEF, t) / SITE))


def read(path):
    """{(cell, side): {"h", "rise", "fall"} or {"h", "bad": levels}}, {(cell, side): [(k, i, vy)]}"""
    if not os.path.isfile(path):
        raise ValueError("missing %s (run make twins)" % path)
    tr, dc, done = {}, {}, False
    for line in open(path):
        w = line.split()
        if not w:
            continue
        if w[0] == "R" and len(w) == 7:
            tr[(w[1], w[2])] = dict(h=float(w[3]), rise=float(w[4]), fall=float(w[5]))
        elif w[0] == "E" and len(w) == 9:
            tr[(w[1], w[2])] = dict(h=float(w[3]), bad=[float(x) for x in w[4:7]])
        elif w[0] == "L" and len(w) == 6:
            dc.setdefault((w[1], w[2]), []).append((int(w[3]), float(w[4]), float(w[5])))
        elif w[0] == "E" and w[1:] == ["done"]:
            done = True
    if not done:
        raise ValueError("incomplete results in %s" % path)
    return tr, dc


def ft(s):
    """a delay, 4 significant digits"""
    for div, u in ((1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if s >= div:
            return "%.4g %s" % (s / div, u)
    return "%.4g ps" % (s / 1e-12)


def fi(a):
    """a current, 3 significant digits"""
    for div, u in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if abs(a) >= div:
            return "%.3g %s" % (a / div, u)
    return "%.3g fA" % (a / 1e-15)


def truth(cell):
    info = D.cellinfo.load(cell)
    return info["ins"], {sum(int(b) << j for j, b in enumerate(k)): v for k, v in info["truth"].items()}


class Pair:
    """Everything the report says of one gate and its twin."""

    def __init__(self, cell, t, res):
        self.cell, self.twin = cell, t
        self.ins, self.tt = truth(cell)
        self.s_ours, self.s_kit = sites(cell, t)
        self.tr, self.leak, self.dcbad = {}, {}, {}
        for corner in D.CORNER_ORDER:
            tr, dc = res[corner]
            for side in ("ours", "kit"):
                self.tr[(corner, side)] = tr.get((cell, side))
                rows = dc.get((cell, side))
                if rows is None or len(rows) != len(self.tt):
                    self.leak[(corner, side)], self.dcbad[(corner, side)] = None, ["no DC rows"]
                    continue
                self.leak[(corner, side)] = sum(i for _, i, _ in rows) / len(rows)
                bad = []
                for k, _, vy in rows:
                    want = self.tt[k]
                    full = vy > 0.9 * D.VDD if want else vy < 0.1 * D.VDD
                    if not full:
                        bad.append("%s=%.3f V" % ("".join(str((k >> j) & 1) for j in range(len(self.ins))), vy))
                self.dcbad[(corner, side)] = bad

    def works(self, corner, side):
        r = self.tr[(corner, side)]
        return r is not None and "rise" in r and r["rise"] > 0 and r["fall"] > 0 and not self.dcbad[(corner, side)]

    def tpd(self, corner, side):
        r = self.tr[(corner, side)]
        if r is None:
            return "not run"
        if "bad" not in r and r["rise"] > 0 and r["fall"] > 0:
            return "%s / %s" % (ft(r["rise"]), ft(r["fall"]))
        return "does not work"

    def ratio(self):
        """(kit/ours rise, fall) at tt, None where it cannot be taken"""
        o, k = self.tr[("tt", "ours")], self.tr[("tt", "kit")]
        if not self.works("tt", "ours"):
            return None
        if not self.works("tt", "kit"):
            return (float("inf"), float("inf"))
        return (k["rise"] / o["rise"], k["fall"] / o["fall"])

    def targets(self):
        r = self.ratio()
        speed = r is not None and min(r) >= SPEED
        cold = self.works("ss_n40", "ours")
        area = self.s_ours <= AREA * self.s_kit
        return speed, cold, area

    def leaktxt(self, corner, side):
        v = self.leak[(corner, side)]
        return "n/a" if v is None else fi(v)

    def dctxt(self, corner, side):
        return "ok" if not self.dcbad[(corner, side)] else "**" + ", ".join(self.dcbad[(corner, side)][:4]) + "**"


def pf(ok):
    return "pass" if ok else "**fail**"


def load_all(resdir, cells):
    res = {c: read(os.path.join(resdir, c, "results.txt")) for c in D.CORNER_ORDER}
    got, skip = pairs(cells)
    return [Pair(c, t, res) for c, t in got], skip


def rows_delay(p):
    return [p.cell] + ["%s; %s" % (p.tpd(c, "ours"), p.tpd(c, "kit")) for c in D.CORNER_ORDER]


def rows_leak(p):
    return [p.cell] + ["%s; %s" % (p.leaktxt(c, "ours"), p.leaktxt(c, "kit")) for c in D.CORNER_ORDER]


def report(resdir, cells):
    P, skip = load_all(resdir, cells)
    out = ["# Our 0.5 V logic gates beside their sky130_fd_sc_hd twins (issue 13)", "",
           "Generated by `make twins` (mk/twins.mk, checks/twin_deck.py, checks/twin_report.py); do not edit.",
           "Each gate and its kit twin in the same bench, on R+C extractions (ours: build/ext; the",
           "kit's: its layout extracted in place with our settings), %g V, every corner in one ngspice" % D.VDD,
           "session: v_in (ramp 1 ns + H/10^4) -> driver (the same cell) -> DUT -> %d copies of the DUT (fanout of" % D.FANOUT,
           "4 of itself). The first input toggles, the others sit at their first sensitizing value of",
           "the Verilog truth table. tpd 50 %-50 % from the DUT input to its output, rise / fall of the",
           "output. Each phase lasts H, grown 4x from the corner's start until the DUT input and output",
           "reach full levels (< 10 %% / > 90 %%); none within H = %g s: \"does not work\"." % D.HMAX,
           "Leakage: the DUT's own VPWR+VPB current in every input state held 10 windows (last fifth), mean over every input",
           "state (all inputs, the first through the driver); gmin 1e-15 S (char/ngspice_options.spice)",
           "puts a floor of about 0.5 fA per junction at 0.5 V under the smallest numbers: at ss -40 C",
           "both sides are at that floor (a few fA), which is no comparison.",
           "Sites: LEF SIZE width / 0.46. Targets: at tt 25 C each tpd of the twin >= %gx ours;" % SPEED,
           "ours works at ss -40 C (transient and every DC state at full level); sites <= %gx the twin's." % AREA,
           "", "inputs: sha256 %s" % stamp(cells), ""]
    n = len(P)
    t = [p.targets() for p in P]
    out += ["%d gates compared; speed target met by %d, ss -40 C by %d, area by %d; all three by %d." % (
        n, sum(x[0] for x in t), sum(x[1] for x in t), sum(x[2] for x in t), sum(all(x) for x in t))]
    rs = sorted((x, p.cell, e) for p in P if p.ratio() for x, e in zip(p.ratio(), ("rise", "fall")))
    if rs:
        out.append("kit/ours tpd at tt 25 C: lowest %.3g (%s %s), median %.3g, highest %.3g (%s %s)." % (
            rs[0][0], rs[0][1], rs[0][2], rs[len(rs) // 2][0], rs[-1][0], rs[-1][1], rs[-1][2]))
    lk = sorted(p.leak[("tt", "ours")] / p.leak[("tt", "kit")] for p in P
                if p.leak[("tt", "ours")] and p.leak[("tt", "kit")] and p.leak[("tt", "kit")] > 0)
    if lk:
        out.append("Leakage at tt 25 C, ours/kit: %.3g to %.3gx (median %.3g): our standard-Vt pfets and lvt"
                   " nfets against the kit's hvt pfets and standard-Vt nfets." % (lk[0], lk[-1], lk[len(lk) // 2]))
    out.append("")
    out += ["## Targets", "",
            "| cell | kit twin | sites ours/kit | area <= 1.25x | tpd tt ours (rise / fall) | tpd tt kit | kit/ours tt (rise / fall) | >= 10x | tpd ss -40 C ours | works at ss -40 C |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for p, (sp, cold, area) in zip(P, t):
        r = p.ratio()
        rt = "n/a" if r is None else " / ".join("inf" if x == float("inf") else "%.3g" % x for x in r)
        if not sp:
            rt = "**%s**" % rt
        out.append("| %s | %s | %d/%d | %s | %s | %s | %s | %s | %s | %s |" % (
            p.cell, p.twin, p.s_ours, p.s_kit, pf(area), p.tpd("tt", "ours"), p.tpd("tt", "kit"), rt, pf(sp),
            p.tpd("ss_n40", "ours"), pf(cold)))
    out += ["", "## Delays", "", "tpd rise / fall, ours; kit.", "",
            "| cell | " + " | ".join(CNAME[c] for c in D.CORNER_ORDER) + " |",
            "|---|" + "---|" * len(D.CORNER_ORDER)]
    out += ["| " + " | ".join(rows_delay(p)) + " |" for p in P]
    out += ["", "## Leakage", "", "Mean over input states, ours; kit.", "",
            "| cell | " + " | ".join(CNAME[c] for c in D.CORNER_ORDER) + " |",
            "|---|" + "---|" * len(D.CORNER_ORDER)]
    out += ["| " + " | ".join(rows_leak(p)) + " |" for p in P]
    out += ["", "## DC levels", "",
            "The DUT's output in every input state (held 10 windows, not an operating point: see checks/twin_deck.py) against the truth table of our",
            "Verilog model: ok, or the states (inputs in PININFO order) without a full level.", "",
            "| cell | " + " | ".join("%s ours | %s kit" % (CNAME[c], CNAME[c]) for c in D.CORNER_ORDER) + " |",
            "|---|" + "---|---|" * len(D.CORNER_ORDER)]
    for p in P:
        out.append("| %s | %s |" % (p.cell, " | ".join("%s | %s" % (p.dctxt(c, "ours"), p.dctxt(c, "kit"))
                                                      for c in D.CORNER_ORDER)))
    if skip:
        out += ["", "## Not compared", ""]
        out += ["- `%s`: %s" % (c, why) for c, why in skip]
    return "\n".join(out) + "\n"


def inputs(cells, swap=None):
    swap = swap or {}
    files = ["checks/twin_deck.py", "checks/twin_report.py", "char/ngspice_options.spice", "char/slimlib.py",
             "char/cellinfo.py"]
    got, _ = pairs(cells)
    for c, t in got:
        files += ["build/ext/%s/%s.pex.spice" % (c, c), "cells/%s/%s.v" % (c, c), "cells/%s/%s.cdl" % (c, c),
                  "cells/%s/%s.lef" % (c, c), os.path.relpath(D.kit_netlist(t), ROOT)]
    return files, {"build/ext/%s/%s.pex.spice" % (c, c): n for c, n in swap.items()}


def stamp(cells, swap=None):
    """sha256 over every input of the report, by content (paths relative to the repo;
    the kit's LEF by its path under PDK_ROOT)"""
    files, sub = inputs(cells, swap)
    h = hashlib.sha256()
    for f in files:
        p = sub.get(f, os.path.join(ROOT, f))
        if not os.path.isfile(p):
            raise ValueError("stamp: %s missing (run make twins-ext / make)" % f)
        h.update(f.encode() + b"\0" + hashlib.sha256(open(p, "rb").read()).hexdigest().encode() + b"\n")
    h.update(b"PDK:sky130_fd_sc_hd.lef\0" + hashlib.sha256(open(KITLEF, "rb").read()).hexdigest().encode() + b"\n")
    return h.hexdigest()


def table_rows(table, section):
    """{cell: [entries]} of a section's table in the committed report"""
    rows, cur = {}, None
    for line in open(table):
        if line.startswith("## "):
            cur = line[3:].strip()
        elif cur == section and line.startswith("| yafl__"):
            w = [x.strip() for x in line.strip().strip("|").split("|")]
            rows[w[0]] = w[1:]
    return rows


def regen(results, table):
    """Re-run results of one corner against the committed table: delays and leakage."""
    tr, dc = read(results)
    corner = open(results).readline().split()[1]
    res = {c: ({}, {}) for c in D.CORNER_ORDER}
    res[corner] = (tr, dc)
    cells = sorted({c for c, _ in tr})
    if not cells:
        print("twin_report: no benches in %s" % results)
        return 2
    i = D.CORNER_ORDER.index(corner)
    dl, lk = table_rows(table, "Delays"), table_rows(table, "Leakage")
    bad = 0
    for c in cells:
        t, _ = D.twin(c)
        p = Pair(c, t, res)
        if c not in dl or c not in lk:
            print("twin_report: %s has no row for %s" % (table, c))
            return 2
        for what, now, was in (("tpd", rows_delay(p)[1 + i], dl[c][i]), ("leakage", rows_leak(p)[1 + i], lk[c][i])):
            same = now == was
            bad += not same
            print("twin_report: %s %s %s %s: re-run %s, table %s" % ("ok  " if same else "DIFF", c, CNAME[corner],
                                                                      what, now, was))
    return 1 if bad else 0


def main(a):
    try:
        if len(a) >= 2 and a[0] == "report":
            sys.stdout.write(report(a[1], a[2:]))
            return 0
        if len(a) >= 1 and a[0] == "stamp":
            print(stamp(a[1:]))
            return 0
        if len(a) >= 2 and a[0] == "stamp-with":
            c, _, n = a[1].partition("=")
            print(stamp(a[2:], {c: n}))
            return 0
        if len(a) == 3 and a[0] == "regen":
            return regen(a[1], a[2])
    except ValueError as e:
        print("twin_report: %s" % e, file=sys.stderr)
        return 2
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
