#!/usr/bin/env python3
"""Router access to the signal pins of a cell, read from its LEF.

usage: gates_pinaccess.py LEF [LEF...]     exit 0 ok, 1 a pin has no access, 2 bad input

A signal pin on li1 is reachable when, at some li1 track point (x = 0.23 +
0.46 k, y = 0.17 + 0.34 k) inside one of the pin's li1 rectangles, the kit's
via L1M1_PR fits: its li1 square (0.17) keeps li1 spacing (0.17) from every
li1 shape of other nets, and its met1 landing (0.29 x 0.23, or 0.23 x 0.29
for L1M1_PR_R) keeps met1 spacing (0.14) from every met1 shape of other nets
(OBS, power pins, other pins).  This is
what the detailed router needs ("No access point" otherwise).  Numbers are
from the kit's tech LEF (sky130_fd_sc_hd__nom.tlef: L1M1_PR, met1 SPACING).
"""
import re, sys

TRACK_X0, PITCH_X, TRACK_Y0, PITCH_Y = 0.23, 0.46, 0.17, 0.34
MCON_H = 0.085
LI_SPACE = 0.17
LANDINGS = [(0.145, 0.115), (0.115, 0.145)]   # half sizes of the met1 landing
M1_SPACE = 0.14
EPS = 1e-6

def parse(path):
    """{macro: {"size": (w, h), "pins": {name: {"use": u, "li1": [...], "met1": [...]}}, "obs": {layer: [...]}}}"""
    macros, cur, pin, layer, where = {}, None, None, None, None
    for raw in open(path):
        w = raw.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            cur = macros.setdefault(w[1], {"size": None, "pins": {}, "obs": {}})
        elif cur is None:
            continue
        elif w[0] == "SIZE":
            cur["size"] = (float(w[1]), float(w[3]))
        elif w[0] == "PIN":
            pin = cur["pins"].setdefault(w[1], {"use": "SIGNAL"})
            where = pin
        elif w[0] == "USE" and pin is not None and where is pin:
            pin["use"] = w[1]
        elif w[0] == "OBS":
            where = cur["obs"]
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT" and where is not None:
            where.setdefault(layer, []).append(tuple(float(v) for v in w[1:5]))
        elif w[0] == "END" and len(w) > 1 and pin is not None and w[1] in cur["pins"]:
            pin, where = None, None
        elif w[0] == "END" and len(w) == 1 and where is cur["obs"]:
            where = None
    return macros

def inside(px, py, h, r):
    return r[0] - EPS <= px - h and px + h <= r[2] + EPS and r[1] - EPS <= py - h and py + h <= r[3] + EPS

def clear(box, rects, space):
    x1, y1, x2, y2 = box
    for r in rects:
        dx = max(r[0] - x2, x1 - r[2], 0.0)
        dy = max(r[1] - y2, y1 - r[3], 0.0)
        if (dx * dx + dy * dy) ** 0.5 < space - EPS:
            return False
    return True

def access(macro):
    """[(pin, point or None)] for every signal pin."""
    w, h = macro["size"]
    res = []
    for name, p in sorted(macro["pins"].items()):
        if p["use"] in ("POWER", "GROUND"):
            continue
        others = {l: list(macro["obs"].get(l, [])) for l in ("li1", "met1")}
        for n2, p2 in macro["pins"].items():
            if n2 != name:
                for l in others:
                    others[l] += p2.get(l, [])
        found = None
        k = 0
        while TRACK_X0 + k * PITCH_X < w and found is None:
            x = round(TRACK_X0 + k * PITCH_X, 3)
            j = 0
            while TRACK_Y0 + j * PITCH_Y < h and found is None:
                y = round(TRACK_Y0 + j * PITCH_Y, 3)
                if any(inside(x, y, 0.0, r) for r in p.get("li1", [])) and \
                   clear((x - MCON_H, y - MCON_H, x + MCON_H, y + MCON_H), others["li1"], LI_SPACE):
                    for hx, hy in LANDINGS:
                        if clear((x - hx, y - hy, x + hx, y + hy), others["met1"], M1_SPACE):
                            found = (x, y)
                            break
                j += 1
            k += 1
        res.append((name, found))
    return res

def main(a):
    if not a:
        sys.exit(__doc__)
    bad = 0
    for path in a:
        try:
            macros = parse(path)
        except (OSError, ValueError) as e:
            print("gates_pinaccess: cannot read %s: %s" % (path, e))
            sys.exit(2)
        if not macros:
            print("gates_pinaccess: no MACRO in %s" % path)
            sys.exit(2)
        for mname, m in macros.items():
            if m["size"] is None:
                print("gates_pinaccess: %s has no SIZE" % mname)
                sys.exit(2)
            res = access(m)
            if not res:
                print("gates_pinaccess: %s has no signal pin" % mname)
                sys.exit(2)
            txt = " ".join("%s@%s" % (n, "%.2f,%.2f" % pt if pt else "NONE") for n, pt in res)
            ok = all(pt for _, pt in res)
            print("gates_pinaccess: %-4s %-16s %s" % ("ok" if ok else "FAIL", mname, txt))
            bad += not ok
    sys.exit(1 if bad else 0)

if __name__ == "__main__":
    main(sys.argv[1:])
