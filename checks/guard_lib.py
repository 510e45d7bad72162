"""guard_lib.py -- shared readers for the CI guards (imported by KLayout scripts).

Nothing here judges a cell; it only reads:
  template(path)      the numbers of gen/yafl.tcl's `rules` dict (microns)
  read_lef(path)      MACRO size and pins (use, direction, layer -> rects, um)
  read_spice(path)    .subckt ports and X-devices (model, d g s b, w, l)
  read_manifest(path) "cell gds lef lvs_spice" lines written by the guard shells
All lengths are returned in microns; callers convert with um2dbu().
"""
import re

POWER_PINS = ("VPWR", "VGND", "VPB", "VNB", "VDDL")


class InputError(Exception):
    """An input the guard cannot read: exit 2, never a verdict."""


def um2dbu(v, dbu=0.001):
    return int(round(v / dbu))


def template(path):
    """Numbers of `dict set rules KEY VALUE` in gen/yafl.tcl (lists for {a b})."""
    rules = {}
    try:
        text = open(path).read()
    except OSError as e:
        raise InputError("cannot read template %s: %s" % (path, e))
    for m in re.finditer(r"^\s*dict set rules\s+(\w+)\s+(\{[^}]*\}|\S+)", text, re.M):
        v = m.group(2).strip("{}").split()
        try:
            v = [float(x) for x in v]
        except ValueError:
            continue
        rules[m.group(1)] = v[0] if len(v) == 1 else v
    need = ("site height rail_m1_h nwell_y0 nwell_ext nsdm_y psdm_y lvtn_y hvtp_y "
            "hvtp_corner hvtp_hd_y0 li_track_x0 li_track_y0 li_pitch_x li_pitch_y").split()
    missing = [k for k in need if k not in rules]
    if missing:
        raise InputError("template %s lacks rules %s" % (path, " ".join(missing)))
    return rules


def read_lef(path):
    """{'name', 'size': (w, h), 'pins': {name: {'use', 'dir', 'ports': [(layer, (x1,y1,x2,y2))]}}}"""
    try:
        text = open(path).read()
    except OSError as e:
        raise InputError("cannot read LEF %s: %s" % (path, e))
    mac = re.search(r"^\s*MACRO\s+(\S+)", text, re.M)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M)
    if not mac or not size:
        raise InputError("%s: no MACRO/SIZE" % path)
    pins = {}
    cur = None
    layer = None
    in_port = False
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "PIN" and len(t) > 1:
            cur = {"use": "SIGNAL", "dir": "", "ports": []}
            pins[t[1]] = cur
            in_port = False
        elif cur is not None and t[0] == "END" and len(t) > 1 and t[1] in pins:
            cur = None
        elif cur is not None and t[0] == "USE":
            cur["use"] = t[1].rstrip(";")
        elif cur is not None and t[0] == "DIRECTION":
            cur["dir"] = t[1].rstrip(";")
        elif cur is not None and t[0] == "PORT":
            in_port = True
        elif cur is not None and in_port and t[0] == "LAYER":
            layer = t[1].rstrip(";")
        elif cur is not None and in_port and t[0] == "RECT":
            try:
                r = tuple(float(x) for x in t[1:5])
            except ValueError:
                raise InputError("%s: bad RECT line: %s" % (path, line.strip()))
            cur["ports"].append((layer, r))
        elif cur is not None and t[0] == "END":
            in_port = False
    return {"name": mac.group(1), "size": (float(size.group(1)), float(size.group(2))), "pins": pins}


def read_spice(path, cell):
    """Ports and devices of .subckt CELL in a Magic ext2spice netlist."""
    try:
        text = open(path).read()
    except OSError as e:
        raise InputError("cannot read netlist %s: %s" % (path, e))
    text = re.sub(r"\n\+", " ", text)
    ports, devs, inside = None, [], False
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell:
            ports = [p for p in t[2:] if "=" not in p]
            inside = True
        elif inside and t[0].lower() == ".ends":
            inside = False
        elif inside and t[0][0] in "Xx":
            models = [x for x in t[1:] if "sky130" in x and "=" not in x]
            if not models:
                continue   # a subckt call of something else: not a device
            model = models[0]
            i = t.index(model)
            nets = t[1:i]
            par = dict(p.split("=", 1) for p in t[i + 1:] if "=" in p)
            try:
                w = float(par.get("w", "nan"))
                l = float(par.get("l", "nan"))
            except ValueError:
                w = l = float("nan")
            devs.append({"name": t[0], "model": model.replace("sky130_fd_pr__", ""),
                         "nets": nets, "w": w, "l": l})
    if ports is None:
        raise InputError("%s: no .subckt %s" % (path, cell))
    return {"ports": ports, "devices": devs}


def read_manifest(path):
    """Lines 'cell gds lef lvs_spice' (# comments).  Returns a list of dicts."""
    rows = []
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise InputError("cannot read manifest %s: %s" % (path, e))
    for n, line in enumerate(lines, 1):
        t = line.split()
        if not t or t[0].startswith("#"):
            continue
        if len(t) != 4:
            raise InputError("%s:%d: want 'cell gds lef lvs_spice'" % (path, n))
        rows.append({"cell": t[0], "gds": t[1], "lef": t[2], "spice": t[3]})   # "-" = not used
    return rows
