#!/usr/bin/env python3
"""Views written from the characterisation results (thin glue).

usage: views.py CHARDIR OUTDIR CORNER...   write OUTDIR/{lib,cells,reports}/...
       views.py --update OUTDIR            copy OUTDIR's files into the repo
       views.py --times CHARDIR CORNER...  wall time per cell and corner

Written per cell: cells/<cell>/<cell>.specify.v (timing view with specify;
the functional <cell>.v stays its author's) and cells/<cell>/datasheet.md;
per corner: lib/yafl__<corner>_025C_0v50.lib (a copy of the build's); and
reports/char_compare.md, every flop beside sky130_fd_sc_hd__dfxtp_1.
"""
import glob, os, re, shutil, sys
import plan, results, cellinfo, liberty, stamp
from char import stamp_of

ROOT = cellinfo.ROOT
sys.path.insert(0, os.path.join(ROOT, "checks"))
import clocked_report        # the flop family's clocked-transistor counter (reused)

KIT_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
REF = "sky130_fd_sc_hd__dfxtp_1"
REF_CORNERS = ("tt", "ss")   # dfxtp_1 is characterised beside the flops at these (mk/char.mk)


# ------------------------------------------------------------------ helpers
def epc(fig, case):
    """Energy per cycle (fJ); marked when the flop did not follow D at that clock."""
    e = fig["epc"][case]
    return fj(e["supply"]) + ("" if e["ok"] else " (fails)")


def epc_total(fig, case):
    """Cell energy per cycle plus the CLK driver's C*V^2 (fJ)."""
    e, clk = fig["epc"][case], fig["epc"]["a100"]["clk"]
    if e["supply"] is None or clk is None:
        return "-"
    return fj(e["supply"] + clk) + ("" if e["ok"] else " (fails)")


def ns(x):
    if x is None:
        return "-"
    v = x * 1e9
    return "%.0f" % v if abs(v) >= 1000 else "%.4g" % v


def ff(x):
    return "%.2f" % (x * 1e15) if x is not None else "-"


def fj(x):
    return "%.3f" % (x * 1e15) if x is not None else "-"


def pw(x):
    return "%.1f" % (x * 1e12) if x is not None else "-"


def cname(c):
    """The kit-style name of a corner: tt_025C_0v50."""
    return plan.CORNERS[c]["lib"].split("__", 1)[1]


def load_corner(chardir, corner):
    """{key: results doc} of every cell (and the dfxtp_1 runs) of a corner."""
    out = {}
    for p in sorted(glob.glob(os.path.join(chardir, corner, "*", "results.json"))):
        d = results.load(p)
        if not d.get("errors"):          # not characterised at this corner: no tables
            d["tables"] = results.tables(d)
        out[d["key"]] = d
    return out


def cdl_devices(cell):
    path = os.path.join(ROOT, "cells", cell, cell + ".cdl")
    return clocked_report.devices(path) if os.path.exists(path) else clocked_report.devices(KIT_SPICE, cell)


def transistors(cell):
    """(total, clocked) transistors, counted from the CDL (kit: its spice)."""
    _, devs = cdl_devices(cell)
    clocks = clocked_report.clock_nets(devs)
    return len(devs), sum(1 for d in devs if d[2] in clocks)


def at_ref(d):
    """Key figures of a flop at the reference point of its results."""
    t = d["tables"]
    rs, rl = d["ref"]
    s = t["slews"][rs]
    cs = t["cslews"]
    fig = dict(tcq_r=t["rise"]["delay"][rs][rl], tcq_f=t["fall"]["delay"][rs][rl],
               tr_r=t["rise"]["trans"][rs][rl], tr_f=t["fall"]["trans"][rs][rl])
    for kind in ("setup", "hold"):
        for e in "rf":
            fig["%s_%s" % (kind, e)] = results.interp(cs, cs, t["%s_%s" % (kind, e)], s, s)
            m = t["%s_%s_method" % (kind, e)]
            fig["%s_%s_m" % (kind, e)] = sorted({x for row in m for x in row})
    for k in ("mpw_high", "mpw_low"):
        fig[k] = results.interp(cs, [0], [[v] for v in t[k]], s, 0) if k in t else None
    a = t.get("ctl")
    if a:
        # the control: its arc at the reference point, recovery/removal at the
        # reference slew of both pins, its low pulse at the reference slew
        fig.update(ctl_q=a["delay"][rs][rl], ctl_tr=a["trans"][rs][rl],
                   recovery=results.interp(cs, cs, a["recovery"], s, s),
                   removal=results.interp(cs, cs, a["removal"], s, s),
                   mpw_ctl=results.interp(cs, [0], [[v] for v in a["mpw_low"]], s, 0))
    c = t["caps"]
    fig.update(cclk=(c["CLK"]["rise"] + c["CLK"]["fall"]) / 2, cd=(c["D"]["rise"] + c["D"]["fall"]) / 2)
    fig["leak"] = sum(p for _, p in t["leakage"]) / len(t["leakage"])
    fig["epc"] = t["epc"]
    return fig


# ------------------------------------------------------------------ specify view
def vexpr(f):
    """Liberty function -> Verilog expression."""
    return f.replace("!", "~")


def specify_view(cell, meta, by, corners):
    """The cell's timing view: behaviour plus a specify block; delays as
    (min:typ:max) = (fastest corner : tt : slowest corner) at each corner's
    reference point."""
    ins, out = meta["ins"], meta["out"]
    pw_ = meta["power"] + meta["ground"]
    ports = [out] + ins
    tt = by["tt"]

    allc = corners
    corners = [c for c in allc if not by[c].get("errors")]   # the corners it was characterised at

    def tri(f):
        """min:typ:max of f(doc) over the corners, typ at tt (ns)."""
        v = [f(by[c]) * 1e9 for c in corners]
        return "%.3f:%.3f:%.3f" % (min(v), f(tt) * 1e9, max(v))

    def ref(d, arc, edge):
        return d["tables"]["arcs"][arc][edge]["delay"][d["ref"][0]][d["ref"][1]]
    hv = "VDDL" in meta["power"]
    o = ["// %s -- timing view: behaviour plus specify (generated by char/views.py; do not edit)." % cell,
         "// inputs: sha256 %s (char/stamp.py)" % stamp.views([stamp_of(by[c]) for c in allc]),
         "// The functional model is %s.v; use this file instead of it for timed simulation." % cell,
         "// Delays and checks are (min:typ:max) = (fastest corner : tt 25 C : slowest corner) over",
         "// lib/%s.lib, each at its corner's" % ".lib, lib/".join(plan.CORNERS[c]["lib"] for c in corners),
         ] + (["// Not characterised at %s (the benches fail there; reports/unmet.md)." % ", ".join(cname(c) for c in allc if c not in corners)]
              if corners != allc else []) + [
         "// reference point (input slew index %d, load %.1f fF x drive at 0.5 V%s)." % (
             plan.REF_SLEW, plan.LOAD[plan.REF_LOAD] * 1e15, "; 1.8 V outputs %.1f fF" % (plan.LOAD_HV[plan.REF_LOAD] * 1e15) if hv else ""),
         "", "`timescale 1ns / 1ps", "`celldefine", "module %s (" % cell,
         "    " + ",\n    ".join(ports),
         "`ifdef USE_POWER_PINS", "    ,", "    " + ",\n    ".join(pw_), "`endif", ");",
         "    output %s;" % out] + ["    input  %s;" % p for p in ins] + \
        ["`ifdef USE_POWER_PINS"] + ["    input  %s;" % p for p in pw_] + ["`endif"]
    if meta["family"] == "flop":
        f = {c: at_ref(by[c]) for c in corners}
        fig = lambda k: (lambda d: f[d["corner"]][k])
        ctl = meta.get("ctl")
        if ctl:
            # the asynchronous control: Q forced while it is low, whatever CLK does
            o += ["    reg IQ;", "    reg notifier;",
                  "    always @(posedge CLK or negedge %s)" % ctl,
                  "        if (!%s) IQ <= 1'b%d;" % (ctl, meta["ctl_force"]),
                  "        else IQ <= D;",
                  "    always @(notifier) IQ <= 1'bx;",
                  "    buf b0 (%s, IQ);" % out, "", "    specify"]
        else:
            o += ["    reg IQ;", "    reg notifier;",
                  "    always @(posedge CLK) IQ <= D;",
                  "    always @(notifier) IQ <= 1'bx;",
                  "    buf b0 (%s, IQ);" % out, "", "    specify"]
        o += ["        (posedge CLK => (%s +: D)) = (%s, %s);" % (out, tri(fig("tcq_r")), tri(fig("tcq_f")))]
        if ctl:
            # the control moves Q one way only (clear: fall, preset: rise): both delays that one
            o += ["        (%s => %s) = (%s, %s);" % (ctl, out, tri(fig("ctl_q")), tri(fig("ctl_q"))),
                  # recovery and removal in one $recrem: a limit may be negative there
                  # (as in $setuphold), not in $recovery/$removal
                  "        $recrem(posedge %s, posedge CLK, %s, %s, notifier);" % (ctl, tri(fig("recovery")), tri(fig("removal"))),
                  "        $width(negedge %s, %s, 0, notifier);" % (ctl, tri(fig("mpw_ctl")))]
        o += ["        $setuphold(posedge CLK, posedge D, %s, %s, notifier);" % (tri(fig("setup_r")), tri(fig("hold_r"))),
              "        $setuphold(posedge CLK, negedge D, %s, %s, notifier);" % (tri(fig("setup_f")), tri(fig("hold_f"))),
              "        $width(posedge CLK, %s, 0, notifier);" % tri(fig("mpw_high")),
              "        $width(negedge CLK, %s, 0, notifier);" % tri(fig("mpw_low")),
              "    endspecify"]
    else:
        o += ["    assign %s = %s;" % (out, vexpr(meta["function"])), "", "    specify"]
        for p in ins:
            sense = {"positive_unate": "+", "negative_unate": "-"}.get(tt["tables"]["arcs"][p]["sense"], "")
            o.append("        (%s %s=> %s) = (%s, %s);" % (
                p, sense, out, tri(lambda d: ref(d, p, "rise")), tri(lambda d: ref(d, p, "fall"))))
        o.append("    endspecify")
    o += ["endmodule", "`endcelldefine", ""]
    return "\n".join(o)


# ------------------------------------------------------------------ datasheet
def cdl_title(cell):
    path = os.path.join(ROOT, "cells", cell, cell + ".cdl")
    first = open(path).readline().strip("* \n")
    return first.split(" -- ", 1)[-1] if " -- " in first else first


def datasheet(cell, meta, by_corner, corners):
    inputs = stamp.views([stamp_of(by_corner[c]) for c in corners])
    missing = [c for c in corners if by_corner[c].get("errors")]
    corners = [c for c in corners if c not in missing]     # the corners it was characterised at
    tt = by_corner[corners[0]]
    area = liberty.lef_area(cell)
    total, clocked = transistors(cell)
    _, devs = cdl_devices(cell)
    nsites = round(area / 2.72 / 0.46) if area else None
    rs, rl = tt["ref"]
    o = ["# %s" % cell, "",
         "%s" % cdl_title(cell), "",
         "Generated by `make char` (char/views.py) from the ngspice characterisation of the R+C",
         "extracted layout at %s; do not edit. The Liberty files are `lib/yafl__<corner>.lib`," % ", ".join(cname(c) for c in corners),
         "the timing view is `%s.specify.v`." % cell, "",
         "inputs: sha256 %s (char/stamp.py)" % inputs, ""] + \
        (["**Not characterised at %s**: the benches fail there (%s); the cell is left out of that"
          " Liberty file, and reports/unmet.md lists it." % (", ".join(cname(c) for c in missing),
                                                             by_corner[missing[0]]["errors"][0]), ""] if missing else []) + [
         "![layout of %s](../../build/char/img/%s.png)" % (cell, cell), "",
         "*(layout picture rendered by KLayout at build time into `build/char/img/`; not committed)*", "",
         "| | |", "|---|---|",
         "| family | %s |" % meta["family"],
         "| function | %s |" % (("Q <= D at the rising edge of CLK" + (
                                   "; %s = 0 forces Q = %d at once (asynchronous %s)" % (
                                       meta["ctl"], meta["ctl_force"], "reset" if meta["ctl_kind"] == "clear" else "set")
                                   if meta.get("ctl") else "")) if meta["family"] == "flop"
                               else "%s = %s" % (meta["out"], meta["function"].strip("()"))),
         "| area | %.2f um2 (%d sites) |" % (area, nsites),
         "| transistors | %d%s |" % (total, " (%d clocked)" % clocked if meta["family"] == "flop" else ""),
         "| supplies | %s |" % ", ".join("%s %g V" % (p, v) for p, v in sorted(meta["supply"].items())),
         "| pins | %s |" % ", ".join("%s (%s, %s%s)" % (p, "in" if p in meta["ins"] else "out",
                                                       meta["related_power"][p],
                                                       # an isolation clamp's A: driven at the 1.8 V level
                                                       "; %s level, %g V" % (meta["input_signal_level"][p], meta["swing"][p])
                                                       if p in meta.get("input_signal_level", {}) else "")
                                    for p in meta["ins"] + [meta["out"]]),
         ""]
    o += ["## Schematic summary (hand CDL)", "", "| device | drain | gate | source | model | W/L (um) |",
          "|---|---|---|---|---|---|"]
    wl = {}
    text = open(os.path.join(ROOT, "cells", cell, cell + ".cdl")).read().replace("\n+", " ")
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "Xx":
            w = re.search(r"\bw=([\d.]+)", line); l = re.search(r"\bl=([\d.]+)", line)
            wl[f[0]] = "%s/%s" % (w.group(1) if w else "?", l.group(1) if l else "?")
    for name, d, g, s, typ in devs:
        o.append("| %s | %s | %s | %s | %s | %s |" % (name, d, g, s, typ.replace("sky130_fd_pr__", ""), wl.get(name, "")))
    o.append("")
    if meta["family"] == "flop" and meta.get("ctl"):
        k = meta["ctl"]
        o += ["## Function", "", "| %s | CLK | D | Q next |" % k, "|---|---|---|---|",
              "| 0 | x | x | %d |" % meta["ctl_force"],
              "| 1 | rising | 0 | 0 |", "| 1 | rising | 1 | 1 |", "| 1 | 0, 1 or falling | x | Q |", ""]
    elif meta["family"] == "flop":
        o += ["## Function", "", "| CLK | D | Q next |", "|---|---|---|",
              "| rising | 0 | 0 |", "| rising | 1 | 1 |", "| 0, 1 or falling | x | Q |", ""]
    else:
        ins = meta["ins"]
        o += ["## Truth table", "", "| %s | %s |" % (" | ".join(ins), meta["out"]),
              "|%s" % ("---|" * (len(ins) + 1))]
        for k in sorted(meta["truth"]):
            o.append("| %s | %d |" % (" | ".join(k), meta["truth"][k]))
        o.append("")
    cond = []
    for c in corners if meta["family"] != "tie" else []:    # a tie cell has no arc
        d = by_corner[c]
        r = d["ref"]
        hv = [p for p in meta["ins"] if meta["swing"][p] > 1.0]
        cond.append("%s: input slew %.4g ns%s, load %.1f fF" % (
            cname(c), d["slews"][r[0]] * 1e9,
            " (%s: %g ns)" % (", ".join(hv), d["pin_slews"][hv[0]][r[0]] * 1e9) if hv else "",
            d["loads"][r[1]] * 1e15))
    o += ["## Key figures at the reference point", "",
          ("Reference point (%s); slews 20-80 %%, delays at 50 %%." % "; ".join(cond)) if cond else
          "A constant: no input, no timing arc.", "",
          "| | %s |" % " | ".join(cname(c) for c in corners), "|---|%s" % ("---|" * len(corners))]
    rows = []
    for p in meta["ins"]:
        rows.append(("C(%s) rise / fall, fF (Eq. 7, 1 %%-99 %%)" % p,
                     ["%s / %s" % (ff(by_corner[c]["tables"]["caps"][p]["rise"]),
                                   ff(by_corner[c]["tables"]["caps"][p]["fall"])) for c in corners]))
    if meta["family"] == "flop":
        figs = {c: at_ref(by_corner[c]) for c in corners}
        rows += [("CLK to Q rise / fall, ns", ["%s / %s" % (ns(figs[c]["tcq_r"]), ns(figs[c]["tcq_f"])) for c in corners]),
                 ("Q transition rise / fall, ns", ["%s / %s" % (ns(figs[c]["tr_r"]), ns(figs[c]["tr_f"])) for c in corners]),
                 ("setup D rise / fall, ns", ["%s / %s" % (ns(figs[c]["setup_r"]), ns(figs[c]["setup_f"])) for c in corners]),
                 ("hold D rise / fall, ns", ["%s / %s" % (ns(figs[c]["hold_r"]), ns(figs[c]["hold_f"])) for c in corners]),
                 ("min CLK pulse width high / low, ns", ["%s / %s" % (ns(figs[c]["mpw_high"]), ns(figs[c]["mpw_low"])) for c in corners]),
                 ("hold method (D rise; D fall)", ["%s; %s" % (", ".join(figs[c]["hold_r_m"]), ", ".join(figs[c]["hold_f_m"])) for c in corners])]
        k = meta.get("ctl")
        if k:
            e = "fall" if meta["ctl_force"] == 0 else "rise"
            rows += [("%s to Q (%s), ns" % (k, e), [ns(figs[c]["ctl_q"]) for c in corners]),
                     ("Q transition (%s switching), ns" % k, [ns(figs[c]["ctl_tr"]) for c in corners]),
                     ("recovery %s rise to CLK rise, ns (degradation)" % k, [ns(figs[c]["recovery"]) for c in corners]),
                     ("removal %s rise after CLK rise, ns (glitch-peak)" % k, [ns(figs[c]["removal"]) for c in corners]),
                     ("min %s pulse width low, ns" % k, [ns(figs[c]["mpw_ctl"]) for c in corners])]
        rows += [
                 ("stated clock, kHz", ["%g" % (1e-3 / plan.CLOCK_PERIOD[c]) for c in corners]),
                 ("energy/cycle, 100 % activity, fJ", [epc(figs[c], "a100") for c in corners]),
                 ("energy/cycle, 0 % activity D=0 / D=1, fJ",
                  ["%s / %s" % (epc(figs[c], "a0d0"), epc(figs[c], "a0d1")) for c in corners]),
                 ("CLK driver energy per cycle, fJ", [fj(figs[c]["epc"]["a100"]["clk"]) for c in corners])]
    else:
        for p in meta["ins"]:
            rows.append(("%s to %s rise / fall, ns" % (p, meta["out"]),
                         ["%s / %s" % (ns(by_corner[c]["tables"]["arcs"][p]["rise"]["delay"][by_corner[c]["ref"][0]][by_corner[c]["ref"][1]]),
                                       ns(by_corner[c]["tables"]["arcs"][p]["fall"]["delay"][by_corner[c]["ref"][0]][by_corner[c]["ref"][1]])) for c in corners]))
            rows.append(("%s transition rise / fall, ns (%s switching)" % (meta["out"], p),
                         ["%s / %s" % (ns(by_corner[c]["tables"]["arcs"][p]["rise"]["trans"][by_corner[c]["ref"][0]][by_corner[c]["ref"][1]]),
                                       ns(by_corner[c]["tables"]["arcs"][p]["fall"]["trans"][by_corner[c]["ref"][0]][by_corner[c]["ref"][1]])) for c in corners]))
            rows.append(("internal energy %s rise / fall, fJ (%s switching)" % (meta["out"], p),
                         ["%s / %s" % (fj(by_corner[c]["tables"]["arcs"][p]["rise"]["energy"][by_corner[c]["ref"][0]][by_corner[c]["ref"][1]]),
                                       fj(by_corner[c]["tables"]["arcs"][p]["fall"]["energy"][by_corner[c]["ref"][0]][by_corner[c]["ref"][1]])) for c in corners]))
    rows.append(("leakage, mean over states, pW",
                 [pw(sum(p for _, p in by_corner[c]["tables"]["leakage"]) / len(by_corner[c]["tables"]["leakage"])) for c in corners]))
    for name, vals in rows:
        o.append("| %s | %s |" % (name, " | ".join(vals)))
    o += ["", "## Leakage per state, pW", "",
          "| state | %s |" % " | ".join(cname(c) for c in corners), "|---|%s" % ("---|" * len(corners))]
    order = ([meta["ctl"]] if meta.get("ctl") else []) + ["CLK", "D", "Q"] if meta["family"] == "flop" else meta["ins"]
    for k, (st, _) in enumerate(tt["tables"]["leakage"]):
        o.append("| %s | %s |" % (liberty.when(st, order),
                                  " | ".join(pw(by_corner[c]["tables"]["leakage"][k][1]) for c in corners)))
    o += ["", "Full tables (%d x %d over input slew x load) are in the Liberty files." % (
        len(tt["slews"]), len(tt["loads"])), ""]
    return "\n".join(o)


# ------------------------------------------------------------------ comparison report
def report(data, corners, flops):
    o = ["# Flops beside sky130_fd_sc_hd__dfxtp_1 at 0.5 V", "",
         "Generated by `make char` (char/views.py); do not edit. Every flop of the kit and the kit's",
         "`sky130_fd_sc_hd__dfxtp_1` run through the same ngspice benches at the same corners.",
         "`dfxtp_1 (ext)` is extracted with Magic from the kit's layout read in place under $PDK_ROOT,",
         "with the R and C settings of our cells (checks/extract.tcl); `dfxtp_1 (sch)` is the kit's",
         "schematic netlist (no parasitics) at the reference point only. Comparison only: dfxtp_1 is",
         "never shipped as a cell of this kit.", "",
         "inputs: sha256 %s (char/stamp.py)" % stamp.views(
             [stamp_of(data[c][k]) for c in corners for k in flops + ["dfxtp_pex", "dfxtp_sch"]]), ""]
    for c in corners:
        d0 = data[c][flops[0]]
        rs, rl = d0["ref"]
        o += ["## %s, 25 C, 0.5 V" % c, "",
              "Load %.1f fF on Q; CLK and D slew %.0f ns (20-80 %%, linear ramps); energy per cycle at a %g kHz clock"
              " (slow enough for dfxtp_1; it includes a period of leakage) over %d cycles, %.1f fF load. Setup and"
              " hold by the 10 %% clk-to-Q degradation rule (hold by the glitch-peak rule where degradation does not"
              " resolve, marked g)." % (
                  d0["loads"][rl] * 1e15, d0["slews"][rs] * 1e9, 1e-3 / plan.CLOCK_PERIOD[c], plan.ENERGY_CYCLES,
                  d0["loads"][rl] * 1e15), ""]
        cols = flops + ["dfxtp_pex", "dfxtp_sch"]
        names = flops + ["dfxtp_1 (ext)", "dfxtp_1 (sch)"]
        figs = {k: at_ref(data[c][k]) for k in cols}
        o += ["| | %s |" % " | ".join(names), "|---|%s" % ("---|" * len(cols))]

        def row(label, f):
            o.append("| %s | %s |" % (label, " | ".join(f(k) for k in cols)))

        def m(k, key):
            return " g" if "glitch-peak" in figs[k][key + "_m"] else ""
        row("clk-to-Q rise / fall, ns", lambda k: "%s / %s" % (ns(figs[k]["tcq_r"]), ns(figs[k]["tcq_f"])))
        row("setup D rise / fall, ns", lambda k: "%s / %s" % (ns(figs[k]["setup_r"]), ns(figs[k]["setup_f"])))
        row("hold D rise / fall, ns", lambda k: "%s%s / %s%s" % (ns(figs[k]["hold_r"]), m(k, "hold_r"),
                                                                 ns(figs[k]["hold_f"]), m(k, "hold_f")))
        row("CLK capacitance, fF", lambda k: ff(figs[k]["cclk"]))
        row("D capacitance, fF", lambda k: ff(figs[k]["cd"]))
        row("energy/cycle 100 % activity, fJ", lambda k: epc(figs[k], "a100"))
        row("energy/cycle 0 % activity (D=0 / D=1), fJ",
            lambda k: "%s / %s" % (epc(figs[k], "a0d0"), epc(figs[k], "a0d1")))
        row("CLK driver energy/cycle, fJ", lambda k: fj(figs[k]["epc"]["a100"]["clk"]))
        # issue 10's figure: what a cycle costs the design (cell + its share of the clock driver)
        row("energy/cycle with CLK driver, 100 % / 0 % (D=0), fJ",
            lambda k: "%s / %s" % (epc_total(figs[k], "a100"), epc_total(figs[k], "a0d0")))
        row("leakage (mean over states: 8, 12 with a reset/set), pW", lambda k: pw(figs[k]["leak"]))
        row("area, um2", lambda k: "%.2f" % liberty.lef_area(
            k if k in flops else REF, None if k in flops else KIT_SPICE.replace("spice/sky130_fd_sc_hd.spice",
                                                                              "lef/sky130_fd_sc_hd.lef")))
        row("clocked / total transistors", lambda k: "%d / %d" % transistors(k if k in flops else REF)[::-1])
        o.append("")
    o += ["Reading the table: energies are drawn from VPWR by the cell (the CLK driver's energy, C*V^2 of",
          "the clock pin each cycle, is listed separately). The paper's percentages are context only.", ""]
    return "\n".join(o)


# ------------------------------------------------------------------ main
def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def main(a):
    if a and a[0] == "--update":
        src = a[1]
        for p in sorted(glob.glob(os.path.join(src, "**", "*"), recursive=True)):
            if os.path.isfile(p) and not p.endswith(".done"):
                rel = os.path.relpath(p, src)
                dst = os.path.join(ROOT, rel)
                if not os.path.exists(dst) or open(dst).read() != open(p).read():
                    os.makedirs(os.path.dirname(dst), exist_ok=True)
                    shutil.copyfile(p, dst)
                    print("[char] %s updated" % rel)
        return 0
    if a and a[0] == "--times":
        chardir, corners = a[1], a[2:]
        rows = {}
        for c in corners:
            for p in glob.glob(os.path.join(chardir, c, "*", "results.json")):
                d = results.load(p)
                rows.setdefault(d["key"], {})[c] = d["time"]
        o = ["| cell | %s |" % " | ".join("%s s (runs)" % c for c in corners), "|---|%s" % ("---|" * len(corners))]
        tot = {c: 0.0 for c in corners}
        for k in sorted(rows):
            o.append("| %s | %s |" % (k, " | ".join("%.1f (%d)" % (rows[k][c]["seconds"], rows[k][c]["runs"])
                                                  if c in rows[k] else "-" for c in corners)))
            for c in corners:
                tot[c] += rows[k].get(c, {}).get("seconds", 0)
        o.append("| total (one core) | %s |" % " | ".join("%.0f" % tot[c] for c in corners))
        write(os.path.join(chardir, "times.md"), "\n".join(o) + "\n")
        print("\n".join(o))
        return 0
    chardir, outdir, corners = a[0], a[1], a[2:]
    data = {c: load_corner(chardir, c) for c in corners}
    cells = sorted(k for k in data[corners[0]] if k.startswith("yafl__"))
    for c in corners:
        lib = plan.CORNERS[c]["lib"] + ".lib"
        write(os.path.join(outdir, "lib", lib), open(os.path.join(chardir, c, lib)).read())
    for cell in cells:
        meta = data[corners[0]][cell]["meta"]
        by = {c: data[c][cell] for c in corners}
        write(os.path.join(outdir, "cells", cell, cell + ".specify.v"), specify_view(cell, meta, by, corners))
        write(os.path.join(outdir, "cells", cell, "datasheet.md"), datasheet(cell, meta, by, corners))
    flops = [k for k in cells if data[corners[0]][k]["meta"]["family"] == "flop"]
    if flops:
        # dfxtp_1 runs beside the flops at the two 25 C corners only
        write(os.path.join(outdir, "reports", "char_compare.md"), report(data, [c for c in corners if c in REF_CORNERS], flops))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
