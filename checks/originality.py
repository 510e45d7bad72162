"""originality.py -- no YAFL cell may be a kit cell (one KLayout run over all cells).

  klayout -b -r checks/originality.py -rd manifest=FILE -rd kit=KIT.gds [-rd report=OUT.md]
  klayout -b -r checks/originality.py -rd selftest=1 -rd kit=KIT.gds

For each of our cells (manifest lines "cell gds lef spice"; only gds is read) the
layers diff 65/20, poly 66/20, li1 67/20 and met1 68/20 are XORed against every
cell of the kit GDS (read in place, nothing copied), in four orientations of our
cell (R0, MY = mirrored left-right, MX = upside down, R180), both anchored at
their boundary's lower-left corner.  Our cell fails if the XOR is empty on all
four layers for some kit cell and orientation, i.e. it equals that kit cell.

Speed: sum over layers of |area(ours) - area(kit)| is a lower bound of the XOR
area, so kit cells are tried in order of that bound and the search stops when
the bound exceeds the best XOR found (the closest kit cell is still exact).

Selftest: kit cells themselves (read in place from the kit GDS, some mirrored in
memory) are offered as "ours"; every one must be flagged.  Exit 0 = all flagged.
Exit codes otherwise: 0 every cell original, 1 a cell equals a kit cell, 2 input error.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from guard_lib import InputError, read_manifest  # noqa: E402

LAYERS = [("diff", (65, 20)), ("poly", (66, 20)), ("li1", (67, 20)), ("met1", (68, 20))]
BOUNDS = [(235, 4), (236, 0), (81, 4)]
ORIENT = ("R0", "MY", "MX", "R180")


def outline(ly, cell):
    for ld in BOUNDS:
        li = ly.find_layer(*ld)
        if li is not None:
            b = cell.dbbox_per_layer(li)
            if not b.empty():
                return b
    return None


def layers_of(ly, cell):
    """{layer: Region} in 1 nm units, anchored at the boundary's lower-left; (W, H) nm."""
    b = outline(ly, cell)
    if b is None:
        return None
    sc = ly.dbu / 0.001
    t = db.ICplxTrans(sc, 0, False, db.Vector(-round(b.left / 0.001), -round(b.bottom / 0.001)))
    out = {}
    for name, ld in LAYERS:
        li = ly.find_layer(*ld)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        r.merge()
        out[name] = r.transformed(t)
    return out, (round(b.width() / 0.001), round(b.height() / 0.001))


def oriented(regs, wh, o):
    W, H = wh
    t = {"R0": db.Trans(), "MY": db.Trans(db.Trans.M90, W, 0), "MX": db.Trans(db.Trans.M0, 0, H),
         "R180": db.Trans(db.Trans.R180, W, H)}[o]
    return {k: r.transformed(t) for k, r in regs.items()}


def read_kit(path):
    if not os.path.isfile(path):
        raise InputError("kit GDS %s not found" % path)
    ly = db.Layout()
    ly.read(path)
    kit = {}
    for c in ly.each_cell():
        if not c.name.startswith("sky130_fd_sc_hd__"):
            continue
        got = layers_of(ly, c)
        if got is None:
            continue
        regs, wh = got
        kit[c.name] = (regs, {k: r.area() for k, r in regs.items()})
    if len(kit) < 100:
        raise InputError("kit GDS %s holds only %d sky130_fd_sc_hd cells" % (path, len(kit)))
    return ly, kit


def closest(regs, wh, kit):
    """Nearest kit cell by the normalised XOR  d = XOR / (area ours + area kit)  (0 = a copy,
    1 = nothing in common), so that small empty cells (fill) are not "close" to everything.
    Returns (kit cell, orientation, {layer: xor nm2}, total nm2, d, comparisons)."""
    area = {k: r.area() for k, r in regs.items()}
    own = sum(area.values())
    orients = {o: oriented(regs, wh, o) for o in ORIENT}

    def bound(n):   # lower bound of d: per layer XOR >= |A - B|
        return sum(abs(area[k] - kit[n][1][k]) for k in area) / max(own + sum(kit[n][1].values()), 1)
    order = sorted(kit, key=bound)
    best = None
    n_exact = 0
    for name in order:
        if best is not None and bound(name) > best[4]:
            break
        tot_area = max(own + sum(kit[name][1].values()), 1)
        for o, oregs in orients.items():
            x = {k: (oregs[k] ^ kit[name][0][k]).area() for k in oregs}
            tot = sum(x.values())
            n_exact += 1
            if best is None or tot / tot_area < best[4]:
                best = (name, o, x, tot, tot / tot_area)
    return best + (n_exact,)


def main():
    g = globals()
    kitpath = g.get("kit") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                            "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    kly, kit = read_kit(kitpath)
    ours = []
    if g.get("selftest"):
        # kit cells offered as ours: read in place, mirrored in memory only
        for name, o in (("sky130_fd_sc_hd__inv_1", "R0"), ("sky130_fd_sc_hd__dfxtp_1", "MY"),
                        ("sky130_fd_sc_hd__nand2_1", "MX"), ("sky130_fd_sc_hd__a21oi_1", "R180")):
            regs, wh = layers_of(kly, kly.cell(name))
            ours.append(("%s(%s)" % (name, o), oriented(regs, wh, o), wh))
    else:
        for row in read_manifest(g["manifest"]):
            ly = db.Layout()
            if not os.path.isfile(row["gds"]):
                raise InputError("%s not found" % row["gds"])
            ly.read(row["gds"])
            c = ly.cell(row["cell"])
            if c is None:
                raise InputError("no cell %s in %s" % (row["cell"], row["gds"]))
            got = layers_of(ly, c)
            if got is None:
                raise InputError("%s has no boundary" % row["cell"])
            regs, wh = got
            if all(r.is_empty() for r in regs.values()):
                raise InputError("%s has no diff/poly/li1/met1 shapes" % row["cell"])
            ours.append((row["cell"], regs, wh))
    rows = []
    copies = 0
    for name, regs, wh in ours:
        kname, o, x, tot, dist, n = closest(regs, wh, kit)
        equal = tot == 0
        copies += equal
        print("originality: %s %s: closest kit cell %s (%s), XOR %.3f um2, distance %.3f "
              "[diff %.3f poly %.3f li1 %.3f met1 %.3f] (%d exact XORs)"
              % ("FAIL" if equal else "ok  ", name, kname, o, tot * 1e-6, dist,
                 x["diff"] * 1e-6, x["poly"] * 1e-6, x["li1"] * 1e-6, x["met1"] * 1e-6, n))
        if equal:
            print("originality: FAIL %s equals kit cell %s (%s) on diff, poly, li1 and met1" % (name, kname, o))
        rows.append((name, kname, o, x, tot, dist))
    if g.get("report") and not g.get("selftest"):
        with open(g["report"], "w") as f:
            f.write("# Originality: each YAFL cell against its closest sky130_fd_sc_hd cell\n\n")
            f.write("Generated by `checks/originality.py` (make). Layers diff, poly, li1, met1; our cell in\n"
                    "R0, MY, MX and R180 against all %d kit cells, read in place. XOR areas in um2;\n"
                    "distance = XOR / (our area + kit area) on those layers: 0 is a copy, 1 nothing shared.\n\n" % len(kit))
            f.write("| cell | closest kit cell | orientation | diff | poly | li1 | met1 | XOR total | distance |\n")
            f.write("|---|---|---|---|---|---|---|---|---|\n")
            for name, kname, o, x, tot, dist in rows:
                f.write("| `%s` | `%s` | %s | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f |\n"
                        % (name, kname, o, x["diff"] * 1e-6, x["poly"] * 1e-6, x["li1"] * 1e-6,
                           x["met1"] * 1e-6, tot * 1e-6, dist))
    if g.get("selftest"):
        ok = copies == len(ours)
        print("originality selftest: %d of %d kit cells offered as ours were flagged%s"
              % (copies, len(ours), "" if ok else " -- a copy went UNNOTICED"))
        return 0 if ok else 1
    print("originality: %d cells against %d kit cells, %d copies" % (len(ours), len(kit), copies))
    return 1 if copies else 0


try:
    _st = main()
except InputError as _e:
    print("originality: input error: %s" % _e)
    _st = 2
except Exception as _e:          # a crash is a tool failure, never a verdict
    import traceback
    traceback.print_exc()
    print("originality: internal error: %s" % _e)
    _st = 2
sys.exit(_st)
