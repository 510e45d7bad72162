#!/usr/bin/env python3
"""reports/vmin.md and its plot from the minimum-supply runs (checks/vmin.py, mk/vmin.mk).

  vmin_report.py report RESDIR FLOP... -- COMB... -- KIT...   Markdown on stdout,
                                       RESDIR/vmin.svg (supply vs highest clock)
  vmin_report.py stamp FLOP... -- COMB... -- KIT...          the inputs' sha256
  vmin_report.py stated CELL CORNER TABLE                    CELL's minimum supply
                                                             in TABLE (reports/vmin.md)
"""
import hashlib, math, os, re, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REF = "sky130_fd_sc_hd__dfxtp_1"
# the model library by char/slimlib.py, which cuts it from the PDK (the cut library
# names its own absolute path, which differs from clone to clone)
SRC = ["checks/vmin.py", "checks/ctl_wrap.py", "checks/vmin_report.py", "checks/corner_deck.py", "checks/guard_func.py",
       "char/ngspice_options.spice", "char/slimlib.py", "tests/cases/pattern40.txt",
       "tests/cases/vmin_kit_models.v"]
TARGET = {"tt25": 0.30, "ssn40": 0.40}      # issue 11: TSPC17 flops at 10 kHz
PLOTV = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55]
LADDER = [10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6]


def net(c):
    if c == REF:
        return "build/char/ref/ext/%s.pex.spice" % c
    if c.startswith("sky130_fd_sc_hd__"):
        return "build/vmin/kit/%s.pex.spice" % c
    return "build/ext/%s/%s.pex.spice" % (c, c)


def stamp(cells):
    h = hashlib.sha256()
    for f in SRC + [net(c) for c in cells]:
        h.update(f.encode() + b"\0")
        h.update(open(os.path.join(ROOT, f), "rb").read())
    return h.hexdigest()


def split(a):
    s = " ".join(a).split(" -- ")
    return [x.split() for x in s] + [[]] * (3 - len(s))


def vmin_of(path):
    for l in open(path):
        if l.startswith("VMIN "):
            w = l.split()
            return None if w[-1] == "none" else float(w[-1])
    raise ValueError("incomplete %s" % path)


def comb_vmin(path):
    out = {}
    for l in open(path):
        w = l.split()
        if w and w[0] == "VMIN":
            out[w[1]] = None if w[2] == "none" else float(w[2])
    return out


def highest(path, vdd):
    """Highest ladder clock below which every clock passes, static hold ok."""
    runs, static = {}, []
    for l in open(path):
        w = l.split()
        if w and w[0] == "R":
            runs[float(w[1])] = int(float(w[2])) + int(float(w[3]))
        elif w and w[0] == "S":
            static.append((float(w[2]), int(w[3])))
    best = 0.0
    for f in sorted(runs):
        if runs[f] > 0:
            break
        best = f
    hold = all((v > 0.9 * vdd) if b else (v < 0.1 * vdd) for v, b in static)
    return best, hold


def fmt_f(f):
    if not f:
        return "none"
    return ("%gM" % (f / 1e6)) if f >= 1e6 else ("%gk" % (f / 1e3))


def v(x):
    return "none" if x is None else "%.2f V" % x


def svg(path, series):
    """Supply (x) against the highest clock (y, log) per flop."""
    W, H, L, R, T, B = 640, 400, 70, 190, 20, 50
    x0, x1, y0, y1 = 0.24, 0.56, 4.0, 7.0          # 10 kHz .. 10 MHz
    X = lambda x: L + (x - x0) / (x1 - x0) * (W - L - R)
    Y = lambda y: H - B - (y - y0) / (y1 - y0) * (H - T - B)
    colors = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2", "#7f7f7f",
              "#bcbd22", "#17becf", "#000000", "#aa4499", "#44aa99", "#882255", "#117733"]
    o = ['<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" font-family="DejaVu Sans, sans-serif" font-size="11">' % (W, H),
         '<rect width="100%" height="100%" fill="white"/>']
    for d in range(4, 8):
        o.append('<line x1="%d" y1="%.1f" x2="%d" y2="%.1f" stroke="#ddd"/>' % (L, Y(d), W - R, Y(d)))
        o.append('<text x="%d" y="%.1f" text-anchor="end">%s</text>' % (L - 5, Y(d) + 4, {4: "10 kHz", 5: "100 kHz", 6: "1 MHz", 7: "10 MHz"}[d]))
    for vv in PLOTV:
        o.append('<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="#ddd"/>' % (X(vv), T, X(vv), H - B))
        o.append('<text x="%.1f" y="%d" text-anchor="middle">%.2f</text>' % (X(vv), H - B + 15, vv))
    o.append('<text x="%.1f" y="%d" text-anchor="middle">supply (V), tt 25 C, R+C extracted, 40-bit pattern (series offset 3 mV apart)</text>' % ((L + W - R) / 2, H - 10))
    o.append('<text x="15" y="%.1f" transform="rotate(-90 15 %.1f)" text-anchor="middle">highest clock</text>' % ((T + H - B) / 2, (T + H - B) / 2))
    o.append('<rect x="%d" y="%d" width="%d" height="%d" fill="none" stroke="black"/>' % (L, T, W - L - R, H - T - B))
    for k, (name, pts) in enumerate(series):
        col = colors[k % len(colors)]
        dash = ' stroke-dasharray="5,3"' if name.startswith("sky130") else ""
        # flops often share a ladder step: each series a little apart in x, so none hides another
        dx = (k - (len(series) - 1) / 2.0) * 0.003
        seg = [(X(x + dx), Y(math.log10(f))) for x, f in pts if f]
        if len(seg) > 1:
            o.append('<polyline fill="none" stroke="%s" stroke-width="1.8"%s points="%s"/>' % (
                col, dash, " ".join("%.1f,%.1f" % p for p in seg)))
        for px, py in seg:
            o.append('<circle cx="%.1f" cy="%.1f" r="2.5" fill="%s"/>' % (px, py, col))
        o.append('<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="%s" stroke-width="2"%s/>' % (
            W - R + 10, T + 10 + 16 * k, W - R + 30, T + 10 + 16 * k, col, dash))
        o.append('<text x="%d" y="%d">%s</text>' % (W - R + 35, T + 14 + 16 * k, name.replace("sky130_fd_sc_hd__", "kit ")))
    o.append("</svg>")
    open(path, "w").write("\n".join(o) + "\n")


def report(a):
    resdir, rest = a[0], a[1:]
    flops, comb, kit = split(rest)
    o = ["# Minimum supply (issue 11)", "",
         "Generated by `make vmin` (mk/vmin.mk, checks/vmin.py, checks/vmin_report.py); do not edit.",
         "Every cell on its R+C extracted netlist (the kit's dfxtp_1 and gates extracted from the kit's",
         "layout in place, with our settings). The supply is lowered from 0.50 V; a cell's minimum",
         "supply is the lowest step of the unbroken run of passes (the first failing step ends the",
         "scan). Gates: 10 mV steps. Flops: 50 mV steps to the first failure, then 10 mV steps down",
         "from 40 mV above it (a failure between two passing 50 mV steps would go unseen).",
         "gmin 1e-15 (char/ngspice_options.spice).", "",
         "- **Flops**: the 40-bit random pattern at 10 kHz (edges 1 % of the period, 5 fF on Q) and",
         "  the static-hold test (clock stopped high, then low, 1 ms each, D toggling): every bit right",
         "  and a full level (checks/corner_deck.py --verdict 10e3).",
         "- **Gates**: every input combination held 100 us, transient and DC, a full level equal to",
         "  the Verilog model (checks/guard_func.py). The up-shifters sweep VDDL (input level) with",
         "  VPWR at 1.8 V; every other cell sweeps its own supply.",
         "- Targets (issue 11): TSPC17 flops at 10 kHz <= 0.30 V at tt 25 C and <= 0.40 V at ss -40 C;",
         "  **bold** = not met.", "",
         "inputs: sha256 %s" % stamp(flops + comb + kit), "",
         "## Flops at 10 kHz", "", "| cell | tt 25 C | ss -40 C |", "|---|---|---|"]
    for c in flops:
        row = []
        for k in ("tt25", "ssn40"):
            m = vmin_of(os.path.join(resdir, k, c + ".res"))
            s = v(m)
            if c.startswith("yafl__tspc17") and (m is None or m > TARGET[k] + 1e-9):
                s = "**%s**" % s
            row.append(s)
        o.append("| %s | %s |" % (c, " | ".join(row)))
    o += ["", "## Clock cells, buffers, isolation cells, up-shifters (VDDL) and the kit's gates", "",
          "| cell | tt 25 C | ss -40 C |", "|---|---|---|"]
    cv = {k: comb_vmin(os.path.join(resdir, k, "comb.res")) for k in ("tt25", "ssn40")}
    for c in comb + kit:
        o.append("| %s | %s | %s |" % (c, v(cv["tt25"].get(c)), v(cv["ssn40"].get(c))))
    o += ["", "## Highest clock against supply, tt 25 C", "",
          "The full clock ladder (10 kHz ... 10 MHz, every clock run in turn up to the first failure)",
          "and the static-hold test at each supply; `*` = the static-hold test failed there.", "",
          "![supply against highest clock](vmin.svg)", "",
          "| cell | %s |" % " | ".join("%.2f V" % x for x in PLOTV), "|---|%s" % ("---|" * len(PLOTV))]
    series = []
    for c in flops:
        cells, pts = [], []
        for x in PLOTV:
            f, hold = highest(os.path.join(resdir, "ladder", "%s_%.2f.res" % (c, x)), x)
            cells.append(fmt_f(f) + ("" if hold else "*"))
            pts.append((x, f if hold else 0))
        o.append("| %s | %s |" % (c, " | ".join(cells)))
        series.append((c, pts))
    svg(os.path.join(resdir, "vmin.svg"), series)
    print("\n".join(o))
    return 0


def stated(a):
    cell, corner, table = a
    col = {"tt25": 1, "ssn40": 2}[corner]
    for l in open(table):
        w = [x.strip() for x in l.strip().strip("|").split("|")]
        if w and w[0] == cell:
            m = re.match(r"\**([\d.]+) V", w[col])
            print(m.group(1) if m else "none")
            return 0
    print("vmin_report: %s not in %s" % (cell, table), file=sys.stderr)
    return 2


if __name__ == "__main__":
    a = sys.argv[1:]
    if a and a[0] == "report":
        sys.exit(report(a[1:]))
    if a and a[0] == "stamp":
        f, c, k = split(a[1:])
        print(stamp(f + c + k)); sys.exit(0)
    if a and a[0] == "stated" and len(a) == 4:
        sys.exit(stated(a[1:]))
    sys.exit(__doc__)
