#!/usr/bin/env python3
"""Checks of the characterisation views (thin glue; char/check.sh runs them).

usage: check.py stamps ROOT                   every committed view's input stamp is today's
       check.py rechar [--corners A,B] [--no-resim] CHARDIR CELL[:CORNER]...
                                               CELL's re-run results give the committed text:
                                               its Liberty group at every corner, its timing
                                               view and datasheet; and (unless --no-resim)
                                               its re-simulated arcs
       check.py resim LIB CHARDIR CORNER [CELL]  re-simulated arc vs the table, 10 %
       check.py regen VIEWSDIR ROOT            committed views equal regenerated ones
       check.py stanet LIB OUT.v OUT.sdc       a netlist using every cell of LIB
       check.py pdf LIB...                     every output pin has a power_down_function
       check.py mpw LIB...                     every clock pin has a min_pulse_width group
                                               that names each primary supply of its cell
       check.py hl LIB...                      every isolation clamp is the HL down-shift:
                                               its data pin at input_signal_level VPWRH
       check.py async_ LIB...                  every reset/set flop (ff clear/preset) has its
                                               control's arc on Q, recovery, removal, its low
                                               pulse width and leakage states with the control
       check.py halve LIB CELL... OUT.lib      damaged copy: every CELL's delays halved
       check.py mutate FILE OUT                damaged copy: one digit of a number changed

Exit 0 = pass, 1 = the check found a fault, 2 = tool or input failure.
"""
import glob, json, os, re, sys
import libread, results, plan, stamp, liberty

GROUP = re.compile(r'^  cell \("([^"]+)"\) \{\n    /\* inputs: sha256 (\w+) \*/', re.M)
HEAD = re.compile(r'^  /\* inputs: sha256 (\w+) ', re.M)
OMIT = re.compile(r'^  /\* not characterised here: (\S+) inputs sha256 (\w+): ', re.M)
VIEW = re.compile(r'inputs: sha256 (\w+) \(char/stamp.py\)')

TOL = 0.10          # re-simulated value against the table's interpolation
DATE = re.compile(r'^\s*date\s*:.*$', re.M)


def checked_arc(doc):
    """(related pin, output pin, {table: simulated value (ns)}) of the arc the
    bench re-simulated: CLK->Q for a flop, the first input's arc otherwise."""
    raw, meta = doc["raw"], doc["meta"]
    if meta["family"] == "flop":
        r, f = raw["pt_r"]["0,0"], raw["pt_f"]["0,0"]
        return "CLK", meta["out"], {"cell_rise": r[0], "rise_transition": r[1],
                                    "cell_fall": f[0], "fall_transition": f[1]}
    pin = meta["ins"][0]
    v = raw["pt_" + pin]["0,-1"]
    truth = {tuple(int(c) for c in k): x for k, x in meta["truth"].items()}
    side = dict(zip(meta["ins"], meta["arcs"][pin]["when"]))
    q0 = truth[tuple(side[p] for p in meta["ins"])]
    first, second = ("rise", "fall") if q0 == 0 else ("fall", "rise")
    return pin, meta["out"], {"cell_" + first: v[0], first + "_transition": v[1],
                              "cell_" + second: v[3], second + "_transition": v[4]}


def timing_group(lib, cell, out, rel):
    pin = lib.one("cell", cell).one("pin", out)
    for t in pin.find("timing"):
        if t.attrs.get("related_pin") == rel and t.attrs.get("timing_type", "combinational") in (
                "combinational", "rising_edge"):
            return t
    raise KeyError("%s: no timing arc %s -> %s" % (cell, rel, out))


def resim(a):
    libpath, chardir, corner = a[:3]
    lib = libread.parse(open(libpath).read())
    worst, bad, n = 0.0, [], 0
    docs = sorted(glob.glob(os.path.join(chardir, corner, a[3] if len(a) > 3 else "yafl__*", "results.json")))
    if not docs:
        print("resim: no results in %s/%s" % (chardir, corner)); return 2
    for p in docs:
        doc = json.load(open(p))
        if doc["meta"]["family"] == "tie":
            continue
        e, b, k = resim_one(lib, doc)
        worst, bad, n = max(worst, e), bad + b, n + k
    print("resim %s: %d values, worst %.1f %% (limit %d %%)" % (corner, n, 100 * worst, 100 * TOL))
    for b in bad:
        print("FAIL " + b)
    return 1 if bad else 0


def resim_one(lib, doc):
    """(worst error, failures, values) of DOC's re-simulated arc against LIB."""
    worst, bad, n = 0.0, [], 0
    cell = doc["meta"]["name"]
    slew, load = doc["resim"]
    rel, out, sim = checked_arc(doc)
    t = timing_group(lib, cell, out, rel)
    errs = []
    for name, v in sorted(sim.items()):
        i1, i2, vals = libread.table(t.one(name))
        tab = results.interp(i1, i2, vals, slew * 1e9, load * 1e12)
        e = abs(tab - v * 1e9) / (v * 1e9)
        errs.append("%s %.1f%%" % (name, 100 * e))
        worst = max(worst, e); n += 1
        if e > TOL:
            bad.append("%s %s: table %.2f ns, simulated %.2f ns (%.1f %%)" % (cell, name, tab, v * 1e9, 100 * e))
    print("%-22s %s %s->%s at %.4g ns, %.2f fF: %s" % (cell, doc["corner"], rel, out, slew * 1e9, load * 1e15, ", ".join(errs)))
    return worst, bad, n


def kit_cells(root):
    return sorted(os.path.basename(d) for d in glob.glob(os.path.join(root, "cells", "yafl__*")))


def is_flop(root, cell):
    """A flop has a CLK input (PININFO of its hand CDL)."""
    return re.search(r"^\*\.PININFO.*\bCLK:I", open(os.path.join(root, "cells", cell, cell + ".cdl")).read(),
                     re.M | re.I) is not None


def stamps(a):
    """Every committed Liberty cell group, Liberty file, datasheet, timing view
    and the comparison report carries the stamp of today's inputs."""
    root, = a
    cells, bad, n = kit_cells(root), [], 0
    for c, cd in plan.CORNERS.items():
        path = os.path.join(root, "lib", cd["lib"] + ".lib")
        if not os.path.exists(path):
            bad.append("%s: missing (make char; make char-update)" % os.path.relpath(path, root)); continue
        text = open(path).read()
        got = dict(GROUP.findall(text))
        omitted = dict(OMIT.findall(text))
        for o in sorted(omitted):
            print("stamps: %s is not characterised at %s (the file says so; reports/unmet.md)" % (o, c))
        got.update(omitted)
        for cell in cells:
            n += 1
            if cell not in got:
                bad.append("%s: no stamped group of %s" % (cd["lib"], cell))
            elif got[cell] != stamp.kit_cell(c, cell):
                bad.append("%s: %s is stale" % (cd["lib"], cell))
        for cell in sorted(set(got) - set(cells)):
            bad.append("%s: %s is no cell of the kit" % (cd["lib"], cell))
        head = HEAD.search(text)
        if not head or head.group(1) != stamp.combine(list(got.values()), stamp.LIB_SRC):
            bad.append("%s: header stamp does not match its groups and the writer" % cd["lib"])
    corners = list(plan.CORNERS)
    for cell in cells:
        want = stamp.views([stamp.kit_cell(c, cell) for c in corners])
        for f in ("cells/%s/datasheet.md" % cell, "cells/%s/%s.specify.v" % (cell, cell)):
            n += 1
            m = VIEW.search(open(os.path.join(root, f)).read()) if os.path.exists(os.path.join(root, f)) else None
            if not m or m.group(1) != want:
                bad.append("%s: %s" % (f, "stale" if m else "missing or unstamped"))
    flops = [x for x in cells if is_flop(root, x)]
    refc = [c for c in corners if c in ("tt", "ss")]
    want = stamp.views([stamp.kit_cell(c, k) for c in refc for k in flops] +
                       [stamp.ref_run(c, k) for c in refc for k in stamp.REF_RUNS])
    m = VIEW.search(open(os.path.join(root, "reports/char_compare.md")).read())
    n += 1
    if not m or m.group(1) != want:
        bad.append("reports/char_compare.md: stale")
    print("stamps: %d views of %d cells at %d corners compared with today's inputs" % (n, len(cells), len(corners)))
    for b in bad:
        print("FAIL " + b)
    return 1 if bad else 0


def group(text, cell):
    """The text of CELL's group in a Liberty file (None if absent)."""
    m = re.search(r'^  cell \("%s"\) \{\n.*?^  \}\n' % re.escape(cell), text, re.M | re.S)
    return m.group(0) if m else None


def rechar(a):
    """Re-characterised CELLs (results in CHARDIR at every corner) must give the
    committed text byte for byte; their re-simulated arcs must match (unless
    --no-resim: char/check.sh resim_pair judges them apart)."""
    import views
    corners = list(plan.CORNERS)
    part = a[0] == "--corners"
    if part:                  # some corners only: Liberty groups, no views
        corners, a = a[1].split(","), a[2:]
    with_resim = a[0] != "--no-resim"
    if not with_resim:
        a = a[1:]
    chardir, items = a[0], a[1:]
    root = stamp.ROOT
    bad, n = [], 0
    # CELL (every corner) or CELL:CORNER
    want = {}
    for it in items:
        cell, _, c = it.partition(":")
        want.setdefault(cell, []).extend([c] if c else corners)
    for cell, cs in want.items():
        by = {}
        for c in [x for x in corners if x in cs]:
            p = os.path.join(chardir, c, cell, "results.json")
            if not os.path.exists(p):
                print("rechar: no %s (make it first)" % p); return 2
            doc = results.load(p)
            by[c] = doc
            libp = os.path.join(root, "lib", plan.CORNERS[c]["lib"] + ".lib")
            if doc.get("errors"):
                # not characterisable here: the committed file must say so, with this stamp
                n += 1
                om = dict(OMIT.findall(open(libp).read())) if os.path.exists(libp) else {}
                if om.get(cell) != views.stamp_of(doc):
                    bad.append("%s: lib/%s.lib does not record that it fails here (%s)" % (
                        cell, plan.CORNERS[c]["lib"], doc["errors"][0]))
                continue
            doc["tables"] = results.tables(doc)
            meta = dict(doc["meta"], inputs=views.stamp_of(doc))
            tmp = os.path.join(chardir, c, cell, "one.lib")
            liberty.write(c, [(cell, meta, doc["tables"], liberty.lef_area(cell))], tmp, plan.CORNERS[c]["lib"])
            new = group(open(tmp).read(), cell)
            old = group(open(libp).read(), cell) if os.path.exists(libp) else None
            n += 1
            if new is None:
                print("rechar: no group written for %s" % cell); return 2
            if new != old:
                bad.append("%s in lib/%s.lib differs from the re-characterised one" % (cell, plan.CORNERS[c]["lib"]))
            if with_resim and doc["meta"]["family"] != "tie":   # a tie cell has no arc to re-simulate
                e, b, k = resim_one(libread.parse(open(libp).read()) if old else libread.parse(open(tmp).read()), doc)
                bad += b
        # the views need the cell at every corner: compared where all are here
        whole = all(os.path.exists(os.path.join(chardir, c, cell, "results.json")) for c in plan.CORNERS)
        if whole and len(by) < len(plan.CORNERS) and not part:
            for c in plan.CORNERS:
                if c not in by:
                    by[c] = results.load(os.path.join(chardir, c, cell, "results.json"))
                    if not by[c].get("errors"):
                        by[c]["tables"] = results.tables(by[c])
        meta = by["tt" if "tt" in by else list(by)[0]]["meta"]   # the views' supplies are tt's
        for f, text in [] if part or len(by) < len(plan.CORNERS) else (("cells/%s/%s.specify.v" % (cell, cell), views.specify_view(cell, meta, by, corners)),
                        ("cells/%s/datasheet.md" % cell, views.datasheet(cell, meta, by, corners))):
            n += 1
            p = os.path.join(root, f)
            if not os.path.exists(p) or open(p).read() != text:
                bad.append("%s differs from the re-generated one" % f)
        print("rechar: %s re-characterised at %s%s" % (cell, ", ".join(c for c in corners if c in cs),
                                                     "" if len(by) == len(plan.CORNERS) else " (its datasheet and timing view: by their stamps only)"))
    print("rechar: %d views of %d cells compared" % (n, len(want)))
    for b in bad:
        print("FAIL " + b)
    return 1 if bad else 0


def regen(a):
    views, root = a
    files = [p for p in glob.glob(os.path.join(views, "**", "*"), recursive=True)
             if os.path.isfile(p) and not p.endswith(".done")]
    if not files:
        print("regen: no regenerated views in %s" % views); return 2
    bad = []
    for p in sorted(files):
        rel = os.path.relpath(p, views)
        dst = os.path.join(root, rel)
        if not os.path.exists(dst):
            bad.append("%s: not committed" % rel); continue
        if DATE.sub("", open(p).read()) != DATE.sub("", open(dst).read()):
            bad.append("%s: differs from the regenerated one (make char-update)" % rel)
    # a committed view with no regenerated counterpart is stale
    for pat in ("lib/yafl__*.lib", "cells/*/datasheet.md", "cells/*/*.specify.v", "reports/char_compare.md"):
        for dst in glob.glob(os.path.join(root, pat)):
            if not os.path.exists(os.path.join(views, os.path.relpath(dst, root))):
                bad.append("%s: committed but not generated any more" % os.path.relpath(dst, root))
    print("regen: %d views compared" % len(files))
    for b in bad:
        print("FAIL " + b)
    return 1 if bad else 0


def stanet(a):
    """Every cell of LIB once: inputs from ports, outputs to a capture flop."""
    libpath, vout, sdc = a
    lib = libread.parse(open(libpath).read())
    cells = lib.find("cell")
    flops = [c for c in cells if c.find("ff")]
    if not flops:
        print("stanet: no flop in %s" % libpath); return 2
    # the capture flop: one without a reset or set (its pins are CLK, D, Q)
    plain = [c for c in flops if not any(k in f.attrs for f in c.find("ff") for k in ("clear", "preset"))]
    if not plain:
        print("stanet: no flop without a reset or set in %s" % libpath); return 2
    cap = plain[0].args[0]
    ports, body, checks = ["clk"], [], []
    for k, c in enumerate(cells):
        name = c.args[0]
        pins = {p.args[0]: p.attrs.get("direction") for p in c.find("pin")}
        conn = []
        for p, d in sorted(pins.items()):
            if d == "input":
                if p == "CLK":
                    conn.append(".CLK(clk)")
                else:
                    ports.append("i%d_%s" % (k, p)); conn.append(".%s(i%d_%s)" % (p, k, p))
            else:
                body.append("wire n%d;" % k)
                conn.append(".%s(n%d)" % (p, k))
                # a constant (tie cell, no input) has no arc to time
                if any(d2 == "input" for d2 in pins.values()):
                    checks.append("u%d/%s" % (k, p))
        body.append("%s u%d (%s);" % (name, k, ", ".join(conn)))
        body.append("%s c%d (.CLK(clk), .D(n%d), .Q(o%d));" % (cap, k, k, k))
        ports.append("o%d" % k)
    ins = [p for p in ports if not p.startswith("o")]
    outs = [p for p in ports if p.startswith("o")]
    with open(vout, "w") as f:
        f.write("module chartop (%s);\n" % ", ".join(ports))
        f.write("input %s;\noutput %s;\n" % (", ".join(ins), ", ".join(outs)))
        f.write("\n".join(body) + "\nendmodule\n")
    with open(sdc, "w") as f:
        f.write("create_clock -name clk -period 10000 [get_ports clk]\n"
                "set_input_delay 100 -clock clk [delete_from_list [all_inputs] [get_ports clk]]\n"
                "set_output_delay 100 -clock clk [all_outputs]\n"
                "set_input_transition 50 [all_inputs]\nset_load 0.002 [all_outputs]\n")
        for p in checks:
            f.write("# through %s\n" % p)
    print("\n".join(checks))
    return 0


def pdf(a):
    """Every output pin of every cell of each LIB has a power_down_function that
    names each primary supply pg_pin of the cell and nothing else: "(!VPWR + VGND)",
    an up-shifter "(!VDDL + !VPWR + VGND)" (the kit's form)."""
    bad, n = [], 0
    for path in a:
        for c in libread.parse(open(path).read()).find("cell"):
            pg = {g.args[0]: g.attrs.get("pg_type") for g in c.find("pg_pin")}
            want = sorted("!" + p for p, t in pg.items() if t == "primary_power") + \
                sorted(p for p, t in pg.items() if t == "primary_ground")
            for p in c.find("pin"):
                if p.attrs.get("direction") not in ("output", "inout"):
                    continue
                n += 1
                where = "%s: %s pin %s" % (os.path.basename(path), c.args[0], p.args[0])
                f = p.attrs.get("power_down_function")
                if f is None:
                    bad.append("%s has no power_down_function" % where)
                elif not want or sorted(t.strip() for t in f.strip().strip("()").split("+")) != sorted(want):
                    bad.append('%s: power_down_function "%s", want "(%s)"' % (where, f, " + ".join(want)))
    print("pdf: %d output pins in %d files" % (n, len(a)))
    for b in bad:
        print("FAIL " + b)
    return 1 if bad else (0 if n else 2)


def mpw(a):
    """Every clock pin of every cell of each LIB has one min_pulse_width timing
    group, with a positive high (rise_constraint) and low (fall_constraint)
    pulse width at every CLK slew."""
    bad, n = [], 0
    for path in a:
        for c in libread.parse(open(path).read()).find("cell"):
            for p in c.find("pin"):
                if str(p.attrs.get("clock", "")).strip('"') != "true":
                    continue
                n += 1
                where = "%s: %s pin %s" % (os.path.basename(path), c.args[0], p.args[0])
                g = [t for t in p.find("timing") if t.attrs.get("timing_type") == "min_pulse_width"]
                if len(g) != 1:
                    bad.append("%s: %d min_pulse_width groups" % (where, len(g)))
                    continue
                for k in ("rise_constraint", "fall_constraint"):
                    t = g[0].find(k)
                    vals = [v for row in libread.table(t[0])[2] for v in row] if len(t) == 1 else []
                    if not vals or min(vals) <= 0:
                        bad.append("%s: %s %s" % (where, k, vals or "missing"))
    print("mpw: %d clock pins in %d files" % (n, len(a)))
    for b in bad:
        print("FAIL " + b)
    return 1 if bad else (0 if n else 2)


def hl(a):
    """Every isolation clamp (is_isolation_cell) of each LIB is described as the
    entry of a 1.8 V signal into the island: is_level_shifter, level_shifter_type
    HL, input_voltage_range over the corners' 1.8 V supplies and
    output_voltage_range over the island's (plan.CORNERS); each data pin
    (isolation_cell_data_pin) has level_shifter_data_pin and input_signal_level
    "VPWRH", a voltage_map of the file (in a corner's file: that corner's vhv), and
    in a corner's file its arcs are tabulated on the 1.8 V slew axis (plan.slews
    of a 1.8 V pin: the bench drove it at that level)."""
    lo = sorted(c["vdd"] for c in plan.CORNERS.values())
    hi = sorted(c["vhv"] for c in plan.CORNERS.values())
    bad, n = [], 0
    close = lambda x, y: abs(float(x) - y) <= 1e-6 * max(1.0, abs(y))
    for path in a:
        text = open(path).read()
        vmap = {k: float(v) for k, v in re.findall(r'^\s*voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([-+\d.eE]+)\s*\)', text, re.M)}
        lib = libread.parse(text)
        corner = next((c for c, d in plan.CORNERS.items() if lib.args and d["lib"] == lib.args[0]), None)
        for c in lib.find("cell"):
            if str(c.attrs.get("is_isolation_cell", "")) != "true":
                continue
            n += 1
            where = "%s: %s" % (os.path.basename(path), c.args[0])
            for k, want in (("is_level_shifter", "true"), ("level_shifter_type", "HL")):
                if str(c.attrs.get(k)) != want:
                    bad.append("%s: %s is %s, want %s" % (where, k, c.attrs.get(k), want))
            for k, want in (("input_voltage_range", (hi[0], hi[-1])), ("output_voltage_range", (lo[0], lo[-1]))):
                got = c.attrs.get(k)
                if not isinstance(got, list) or len(got) != 2 or not all(close(g, w) for g, w in zip(got, want)):
                    bad.append("%s: %s is %s, want (%g, %g)" % (where, k, got, want[0], want[1]))
            data = [p for p in c.find("pin") if str(p.attrs.get("isolation_cell_data_pin", "")) == "true"]
            if not data:
                bad.append("%s: no isolation_cell_data_pin" % where)
            for p in data:
                pw = "%s pin %s" % (where, p.args[0])
                if str(p.attrs.get("level_shifter_data_pin", "")) != "true":
                    bad.append("%s: no level_shifter_data_pin" % pw)
                lvl = p.attrs.get("input_signal_level")
                if lvl != "VPWRH":
                    bad.append('%s: input_signal_level %s, want "VPWRH"' % (pw, lvl))
                if "VPWRH" not in vmap:
                    bad.append("%s: the file has no voltage_map VPWRH" % pw)
                elif corner and not close(vmap["VPWRH"], plan.CORNERS[corner]["vhv"]):
                    bad.append("%s: voltage_map VPWRH %g, the corner's 1.8 V level is %g" % (
                        pw, vmap["VPWRH"], plan.CORNERS[corner]["vhv"]))
                if corner:
                    axis = [x * 1e9 for x in plan.slews(corner, plan.CORNERS[corner]["vhv"])]
                    arcs = [t for q in c.find("pin") for t in q.find("timing")
                            if t.attrs.get("related_pin") == p.args[0]]
                    if not arcs:
                        bad.append("%s: no timing arc" % pw)
                    for t in arcs:
                        for g in t.groups:
                            i1 = libread.table(g)[0]
                            if len(i1) != len(axis) or not all(close(x, y) for x, y in zip(i1, axis)):
                                bad.append("%s: %s slews %s, not the 1.8 V axis %s" % (
                                    pw, g.kind, i1, ["%g" % x for x in axis]))
    print("hl: %d isolation clamps in %d files" % (n, len(a)))
    for b in bad:
        print("FAIL " + b)
    return 1 if bad else (0 if n else 2)


def _q(v):
    return str(v).strip().strip('"').strip()


def async_(a):
    """Every flop of each LIB whose ff group has a clear (preset) "!PIN": PIN is an
    input with recovery_rising and removal_rising against CLK (rise_constraint
    tables), a min_pulse_width of its low pulse (positive fall_constraint at every
    slew); Q has a clear (preset) arc from PIN, positive_unate with cell_fall and
    fall_transition (negative_unate, cell_rise and rise_transition), positive, and
    an internal_power group of PIN; and every leakage state names PIN, some with
    it asserted.  Exit 2 when no such flop is found (nothing was checked)."""
    bad, n = [], 0
    for path in a:
        for c in libread.parse(open(path).read()).find("cell"):
            for f in c.find("ff"):
                for kind in ("clear", "preset"):
                    if kind not in f.attrs:
                        continue
                    n += 1
                    expr = _q(f.attrs[kind])
                    pin = expr.lstrip("!")
                    where = "%s: %s (%s %s)" % (os.path.basename(path), c.args[0], kind, expr)
                    if not expr.startswith("!") or not pin:
                        bad.append("%s: not an active-low pin" % where); continue
                    pins = {p.args[0]: p for p in c.find("pin")}
                    if pin not in pins or _q(pins[pin].attrs.get("direction")) != "input":
                        bad.append("%s: no input pin %s" % (where, pin)); continue
                    tg = pins[pin].find("timing")
                    for tt in ("recovery_rising", "removal_rising"):
                        g = [t for t in tg if _q(t.attrs.get("timing_type")) == tt and _q(t.attrs.get("related_pin")) == "CLK"]
                        if len(g) != 1 or len(g[0].find("rise_constraint")) != 1:
                            bad.append("%s: %d %s groups against CLK with a rise_constraint" % (where, len(g), tt))
                    g = [t for t in tg if _q(t.attrs.get("timing_type")) == "min_pulse_width"]
                    vals = [v for row in libread.table(g[0].find("fall_constraint")[0])[2] for v in row] \
                        if len(g) == 1 and len(g[0].find("fall_constraint")) == 1 else []
                    if not vals or min(vals) <= 0:
                        bad.append("%s: min_pulse_width low of %s: %s" % (where, pin, vals or "missing"))
                    q = [p for p in pins.values() if _q(p.attrs.get("direction")) == "output"]
                    arcs = [t for p in q for t in p.find("timing") if _q(t.attrs.get("related_pin")) == pin]
                    sense, e = ("positive_unate", "fall") if kind == "clear" else ("negative_unate", "rise")
                    ok = [t for t in arcs if _q(t.attrs.get("timing_type")) == kind and
                          _q(t.attrs.get("timing_sense")) == sense and
                          len(t.find("cell_" + e)) == 1 and len(t.find(e + "_transition")) == 1]
                    if len(arcs) != 1 or len(ok) != 1:
                        bad.append("%s: want one %s arc %s -> Q (%s, cell_%s, %s_transition), found %d arc(s)"
                                   % (where, kind, pin, sense, e, e, len(arcs)))
                    else:
                        v = [x for k in ("cell_" + e, e + "_transition")
                             for row in libread.table(ok[0].find(k)[0])[2] for x in row]
                        if min(v) <= 0:
                            bad.append("%s: non-positive value in its %s arc" % (where, kind))
                    if not [g for p in q for g in p.find("internal_power") if _q(g.attrs.get("related_pin")) == pin]:
                        bad.append("%s: no internal_power of %s on Q" % (where, pin))
                    whens = [_q(g.attrs.get("when", "")) for g in c.find("leakage_power")]
                    names = [set(w.replace("!", "").split("&")) for w in whens]
                    if not whens or not all(pin in x for x in names) or \
                            not any(("!" + pin) in w.split("&") for w in whens):
                        bad.append("%s: leakage states do not include %s (asserted and not)" % (where, pin))
    print("async: %d reset/set controls in %d files" % (n, len(a)))
    for b in bad:
        print("FAIL " + b)
    return 1 if bad else (0 if n else 2)


def halve(a):
    """Copy of LIB with the cell_rise and cell_fall tables (the checked arc's among
    them) of every CELL halved, all in one copy."""
    if len(a) < 3:
        print("halve: LIB CELL... OUT.lib"); return 2
    libpath, cells, out = a[0], a[1:-1], a[-1]
    text = open(libpath).read()

    def half(mm):
        vals = re.sub(r"-?[\d.]+(?:e-?\d+)?", lambda x: "%.6g" % (float(x.group(0)) / 2), mm.group(2))
        return mm.group(1) + vals
    for cell in cells:
        m = re.search(r'cell \("%s"\) \{' % re.escape(cell), text)
        if not m:
            print("halve: no cell %s" % cell); return 2
        start = m.end()
        end = text.find('\n  cell (', start)
        end = len(text) if end < 0 else end
        block = text[start:end]
        n = 0
        for kind in ("cell_rise", "cell_fall"):
            block, k = re.subn(r'(%s \("[^"]+"\) \{[^}]*?values\()([^;]*)' % kind, half, block)
            n += k
        if not n:
            print("halve: no delay table in %s" % cell); return 2
        text = text[:start] + block + text[end:]
    with open(out, "w") as f:
        f.write(text)
    return 0


def mutate(a):
    """Copy of FILE with the first number after the first 'values(' changed."""
    src, out = a
    text = open(src).read()
    k = text.find("values(")
    m = re.compile(r"\d").search(text, k if k >= 0 else 0)
    if not m:
        print("mutate: no digit in %s" % src); return 2
    d = str((int(m.group(0)) + 1) % 10)
    with open(out, "w") as f:
        f.write(text[:m.start()] + d + text[m.end():])
    return 0


def main(a):
    cmds = dict(resim=resim, regen=regen, stanet=stanet, pdf=pdf, mpw=mpw, hl=hl, async_=async_, halve=halve, mutate=mutate, stamps=stamps, rechar=rechar)
    if not a or a[0] not in cmds:
        print(__doc__); return 2
    try:
        return cmds[a[0]](a[1:])
    except (OSError, KeyError, ValueError, IndexError) as e:
        print("check.py %s: %s" % (a[0], e)); return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
