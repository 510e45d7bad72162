"""guard_audit.py -- layout, LEF and netlist audits of every YAFL cell (one KLayout run).

  klayout -b -r checks/guard_audit.py -rd manifest=FILE -rd rules_file=gen/yafl.tcl
          [-rd selftest=OUTDIR]

manifest: lines "cell gds lef lvs_spice" (checks/guard_audit.sh writes it).
Audit mode: one line per violation, "guard_audit: FAIL <cell> <rule>: <why>",
then one summary line per cell.  Exit 0 = every cell clean, 1 = a violation,
2 = an input could not be read (never a verdict).

Rules (the numbers come from gen/yafl.tcl's rules dict):
  boundary      the cell has a boundary box (Magic 235/4 or kit 236/0) at the origin
  height        boundary height = row height (2.72)
  width_sites   boundary width a whole number of sites (0.46)
  areaid_sc     areaid.standardc (81/4) covers the boundary
  lef_size      LEF SIZE equals the boundary
  pin_set       LEF pins = extracted .subckt ports = layout port labels
  pin_li        every signal pin is a li1 pin (label on 67/5 inside a 67/16 pin shape,
                no other pin layer), and its LEF port has li1 rectangles
  pin_track     a signal pin's li1 pin shape covers an li1 track point
                (x = 0.23 + 0.46k, y = 0.17 + 0.34k)
  pin_clock     a flop's clock pin CLK is LEF USE CLOCK (as the kit's dfxtp_1), and no
                other pin is
  lef_pin_shape every LEF pin rectangle lies on layout shapes of that pin's net,
                same layer (KLayout net extraction; nwell pins on nwell)
  vddl_layer    VDDL: label and LEF port on met2 only, LEF USE POWER
  vddl_rail     VDDL: a net of its own (not VPWR/VGND) and its pin outside the rail bands
  nwell         0.5 V cells: nwell = one rectangle -0.19..W+0.19 x 1.305..2.91;
                cells with VDDL: the row nwell is that at both side edges, its
                horizontal edges only at 1.305/2.91 (VDDL wells are islands)
  implants      cells without VDDL: nsdm/psdm/lvtn/hvtp equal the `lv` profile of
                yafl::implant_strips exactly (or `hd`, then the cell is a 1.8 V cell);
                cells with VDDL: nsdm/psdm full strips, lvtn/hvtp edges at template heights
  devices       cell has devices; device types by domain:
                  lv cells: nfet_01v8_lvt, pfet_01v8 only; hd cells: pfet_01v8_hvt, nfet_01v8;
                  shifters (VDDL): devices channel-connected to VDDL are the 0.5 V side
                  (nfet_01v8_lvt, pfet_01v8); devices gated by A, by VDDL or by a node of
                  those groups may be nfet_01v8_lvt, nfet_01v8 or pfet_01v8_hvt; everything
                  else is the 1.8 V side (pfet_01v8_hvt, nfet_01v8); nothing else
  lvt_width     nfet_01v8_lvt W >= 0.42
  pfet_well     shifters: 0.5 V-side pfets have bulk VDDL, 1.8 V-side pfets bulk VPB

Self-test mode (-rd selftest=OUTDIR): copies of every cell the audit passes are
damaged one way each -- files written under OUTDIR and audited from there -- and
each must fail its named rule.  Exit 0 only if every
damage is caught, 1 if one is missed, 2 on input errors.
"""
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from guard_lib import InputError, POWER_PINS, read_lef, read_manifest, read_spice, template  # noqa: E402

L = {"bound_mag": (235, 4), "bound_kit": (236, 0), "areaid": (81, 4), "nwell": (64, 20),
     "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
     "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
     "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44)}
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
ROUTING = ("li1", "met1", "met2", "met3")
LV_SET = {"nfet_01v8_lvt", "pfet_01v8"}
HD_SET = {"pfet_01v8_hvt", "nfet_01v8"}
SUPPLIES = {"VPWR", "VGND", "VDDL", "VPB", "VNB"}


def um(v):
    return "%.3f" % (v / 1000.0)


class Cell:
    """One cell's views, read once."""

    def __init__(self, row):
        self.name = row["cell"]
        for k in ("gds", "lef", "spice"):
            if not os.path.isfile(row[k]):
                raise InputError("%s: %s file %s not found" % (self.name, k, row[k]))
        self.ly = db.Layout()
        self.ly.read(row["gds"])
        if self.ly.dbu != 0.001:
            raise InputError("%s: GDS dbu %g, expected 0.001" % (self.name, self.ly.dbu))
        self.top = self.ly.cell(self.name)
        if self.top is None:
            raise InputError("%s: no cell %s in %s" % (self.name, self.name, row["gds"]))
        self.lef = read_lef(row["lef"])
        if self.lef["name"] != self.name:
            raise InputError("%s: LEF %s holds MACRO %s" % (self.name, row["lef"], self.lef["name"]))
        self.net = read_spice(row["spice"], self.name)
        self.row = row

    def region(self, key):
        ld = L[key] if key in L else key
        li = self.ly.find_layer(*ld)
        if li is None:
            return db.Region()
        r = db.Region(self.top.begin_shapes_rec(li))
        r.merge()
        return r

    def texts(self):
        """[(text, layer-name, Point)] of the label layers."""
        out = []
        for lname, ld in LABEL.items():
            li = self.ly.find_layer(*ld)
            if li is None:
                continue
            it = self.top.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    p = it.trans() * s.text.trans.disp
                    out.append((s.text_string, lname, db.Point(p.x, p.y)))
                it.next()
        return out


def extract_nets(c):
    """LayoutToNetlist over the routing stack; returns (l2n, {layer: l2n region})."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(c.ly, c.top, []))
    reg = {}
    for k in ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"):
        li = c.ly.find_layer(*L[k])
        if li is None:
            li = c.ly.layer(*L[k])   # empty layer keeps the stack whole
        reg[k] = l2n.make_polygon_layer(li, k)
    sd = reg["diff"] - reg["poly"]
    l2n.register(sd, "sd")
    reg["sd"] = sd
    for k in ("nwell", "sd", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"):
        l2n.connect(reg[k])
    for a, b in (("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li1"),
                 ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                 ("met2", "via2"), ("via2", "met3"), ("tap", "nwell")):
        l2n.connect(reg[a], reg[b])
    l2n.extract_netlist()
    return l2n, reg


def track_points(box, T, dbu=0.001):
    """Track points (x0 + k px, y0 + j py) inside box (edges included)."""
    x0, y0 = T["li_track_x0"], T["li_track_y0"]
    px, py = T["li_pitch_x"], T["li_pitch_y"]
    pts = []
    import math
    kx0 = math.ceil((box.left * dbu - x0) / px - 1e-9)
    kx1 = math.floor((box.right * dbu - x0) / px + 1e-9)
    ky0 = math.ceil((box.bottom * dbu - y0) / py - 1e-9)
    ky1 = math.floor((box.top * dbu - y0) / py + 1e-9)
    for kx in range(kx0, kx1 + 1):
        for ky in range(ky0, ky1 + 1):
            pts.append(db.Point(int(round((x0 + kx * px) / dbu)), int(round((y0 + ky * py) / dbu))))
    return pts


def strips(T, profile, W):
    """Expected implant strips (dbu boxes) of profile lv or hd, as yafl::implant_strips."""
    d = lambda v: int(round(v * 1000))
    H = T["height"]
    s = {"nsdm": [(0, T["nsdm_y"][0], W, T["nsdm_y"][1])], "psdm": [(0, T["psdm_y"][0], W, T["psdm_y"][1])]}
    if profile == "lv":
        c = T["hvtp_corner"]
        s["lvtn"] = [(0, T["lvtn_y"][0], W, T["lvtn_y"][1])]
        s["hvtp"] = [(0, T["hvtp_y"][0], W, T["hvtp_y"][1]), (0, H - c, c, H), (W - c, H - c, W, H)]
    else:
        s["lvtn"] = []
        s["hvtp"] = [(0, T["hvtp_hd_y0"], W, H)]
    out = {}
    for k, rects in s.items():
        r = db.Region()
        for x1, y1, x2, y2 in rects:
            r.insert(db.Box(d(x1), d(y1), d(x2), d(y2)))
        r.merge()
        out[k] = r
    return out


def h_edges(region):
    return sorted({e.p1.y for e in region.edges() if e.dy() == 0})


def audit(c, T):
    """Return ([(rule, message)], info dict)."""
    F = []
    info = {"domain": "?"}
    fail = lambda rule, msg: F.append((rule, msg))
    d = lambda v: int(round(v * 1000))
    H = d(T["height"])
    site = d(T["site"])

    # ---- outline ---------------------------------------------------------
    bnd = c.region("bound_mag")
    if bnd.is_empty():
        bnd = c.region("bound_kit")
    if bnd.is_empty():
        fail("boundary", "no boundary shape (235/4 or 236/0)")
        return F, info
    bx = bnd.bbox()
    if bnd.count() != 1 or not bnd.is_box() or bx.left != 0 or bx.bottom != 0:
        fail("boundary", "boundary is not one box at the origin: %s" % bx)
    if bx.height() != H:
        fail("height", "height %s um, template row is %s um" % (um(bx.height()), um(H)))
    if bx.width() <= 0 or bx.width() % site:
        fail("width_sites", "width %s um is not a whole number of %s um sites" % (um(bx.width()), um(site)))
    W = bx.width()
    info["sites"] = W / site
    left = db.Region(bx) - c.region("areaid")
    if not left.is_empty():
        fail("areaid_sc", "areaid.standardc (81/4) leaves %.4f um2 of the boundary uncovered (first at %s)"
             % (left.area() * 1e-6, left.bbox()))
    lw, lh = c.lef["size"]
    if d(lw) != W or d(lh) != bx.height():
        fail("lef_size", "LEF SIZE %g x %g differs from boundary %s x %s" % (lw, lh, um(W), um(bx.height())))

    # ---- pins ------------------------------------------------------------
    pinshape = {k: c.region(PIN[k]) for k in ROUTING}
    labels = c.texts()
    port_labels = {}   # name -> [(layer, point)] where the label sits in a pin shape
    for t, lname, p in labels:
        if pinshape[lname].interacting(db.Region(db.Box(p, p).enlarged(1, 1))).count():
            port_labels.setdefault(t, []).append((lname, p))
    nwell_lbl = c.ly.find_layer(64, 5)   # VPB label on nwell, VNB on 64/59
    lefpins = set(c.lef["pins"])
    ports = set(c.net["ports"])
    gdsports = set(port_labels) | ({"VPB"} if nwell_lbl is not None else set()) | \
        ({"VNB"} if c.ly.find_layer(64, 59) is not None else set())
    if not (lefpins == ports == gdsports):
        fail("pin_set", "LEF pins {%s}, netlist ports {%s}, layout port labels {%s} differ"
             % (" ".join(sorted(lefpins)), " ".join(sorted(ports)), " ".join(sorted(gdsports))))
    signal = sorted(p for p, v in c.lef["pins"].items()
                    if v["use"] not in ("POWER", "GROUND") and p not in POWER_PINS)
    for p in signal:
        where = port_labels.get(p, [])
        layers = sorted({w[0] for w in where})
        if layers != ["li1"]:
            fail("pin_li", "signal pin %s has its port label on %s (want li1 only)" % (p, layers or "no pin layer"))
        if not any(l == "li1" for l, _ in c.lef["pins"][p]["ports"]):
            fail("pin_li", "LEF pin %s has no li1 rectangle" % p)
        # the pin a router sees: the LEF port's li1 rectangles (lef_pin_shape
        # proves they lie on the pin's layout net)
        boxes = [db.Box(d(r[0]), d(r[1]), d(r[2]), d(r[3]))
                 for l, r in c.lef["pins"][p]["ports"] if l == "li1"]
        if boxes and not any(track_points(b, T) for b in boxes):
            fail("pin_track", "signal pin %s: no li1 rectangle of its LEF port covers an li1 track point (%s)"
                 % (p, " ".join("%s..%s x %s..%s" % (um(b.left), um(b.right), um(b.bottom), um(b.top))
                               for b in boxes)))

    for p, v in sorted(c.lef["pins"].items()):
        if (p == "CLK") != (v["use"] == "CLOCK"):
            fail("pin_clock", "LEF pin %s is USE %s (want %s)"
                 % (p, v["use"], "CLOCK" if p == "CLK" else "not CLOCK"))

    # ---- LEF pins on their layout shapes (net-aware) ---------------------
    l2n, reg = extract_nets(c)

    def net_of(name):
        nets = {}
        for t, lname, p in labels:
            if t == name:
                n = l2n.probe_net(reg[lname], p)
                if n is not None:
                    nets[n.cluster_id] = n
        return list(nets.values())

    for p, v in sorted(c.lef["pins"].items()):
        nets = net_of(p)
        for layer, r in v["ports"]:
            rb = db.Box(d(r[0]), d(r[1]), d(r[2]), d(r[3]))
            if layer == "nwell":
                miss = db.Region(rb) - c.region("nwell")
            elif layer in ROUTING:
                if not nets:
                    fail("lef_pin_shape", "pin %s: no layout label of that name lies on a shape" % p)
                    break
                on = db.Region()
                for n in nets:
                    on += l2n.shapes_of_net(n, reg[layer], True)
                miss = db.Region(rb) - on
            else:
                continue   # pwell (VNB): no drawn layer to compare with
            if not miss.is_empty():
                fail("lef_pin_shape", "LEF pin %s %s RECT %s is not on layout %s of net %s (%.4f um2 off)"
                     % (p, layer, " ".join("%.3f" % x for x in r), layer, p, miss.area() * 1e-6))

    # ---- VDDL --------------------------------------------------------------
    has_vddl = "VDDL" in ports or "VDDL" in lefpins or any(t == "VDDL" for t, _, _ in labels)
    if has_vddl:
        where = sorted({l for t, l, _ in labels if t == "VDDL"})
        if where != ["met2"]:
            fail("vddl_layer", "VDDL labels on %s (want met2 only)" % (where or "nothing"))
        lp = c.lef["pins"].get("VDDL")
        if lp is None:
            fail("vddl_layer", "LEF has no VDDL pin")
        else:
            ll = sorted({l for l, _ in lp["ports"]})
            if ll != ["met2"]:
                fail("vddl_layer", "LEF VDDL port on %s (want met2 only)" % ll)
            if lp["use"] != "POWER":
                fail("vddl_layer", "LEF VDDL USE %s (want POWER)" % lp["use"])
            hr = d(T["rail_m1_h"] / 2)
            for l, r in lp["ports"]:
                if d(r[1]) < hr or d(r[3]) > H - hr:
                    fail("vddl_rail", "LEF VDDL RECT %s reaches into a rail band (y < %s or > %s)"
                         % (" ".join("%.3f" % x for x in r), um(hr), um(H - hr)))
        vn = {n.cluster_id for n in net_of("VDDL")}
        for rail in ("VPWR", "VGND"):
            if vn & {n.cluster_id for n in net_of(rail)}:
                fail("vddl_rail", "VDDL is the same net as the %s rail" % rail)

    # ---- nwell -----------------------------------------------------------
    e = d(T["nwell_ext"])
    y0 = d(T["nwell_y0"])
    nw = c.region("nwell")
    want = db.Region(db.Box(-e, y0, W + e, H + e))
    sides = db.Region(db.Box(-e, -H, 0, 2 * H)) + db.Region(db.Box(W, -H, W + e, 2 * H))
    side_want = want & sides
    if not ((nw & sides) ^ side_want).is_empty():
        fail("nwell", "nwell at the side edges is not %s..%s (got y %s)"
             % (um(y0), um(H + e), [um(y) for y in h_edges(nw & sides)]))
    if not has_vddl:
        x = nw ^ want
        if not x.is_empty():
            fail("nwell", "nwell is not the template rectangle (-0.19,%s)-(W+0.19,%s): %.4f um2 differ, at %s"
                 % (um(y0), um(H + e), x.area() * 1e-6, x.bbox()))
    else:
        row = nw.interacting(sides)
        bad = [y for y in h_edges(row) if y not in (y0, H + e)]
        if bad:
            fail("nwell", "row nwell has horizontal edges at %s (template %s, %s)"
                 % ([um(y) for y in bad], um(y0), um(H + e)))

    # ---- implants ----------------------------------------------------------
    have = {k: c.region(k) for k in ("nsdm", "psdm", "lvtn", "hvtp")}
    if not has_vddl:
        diffs = {}
        for prof in ("lv", "hd"):
            exp = strips(T, prof, W / 1000.0)
            diffs[prof] = {k: (have[k] ^ exp[k]) for k in have}
        match = [p for p in ("lv", "hd") if all(x.is_empty() for x in diffs[p].values())]
        if match:
            info["domain"] = match[0]
        else:
            info["domain"] = "hd" if have["lvtn"].is_empty() else "lv"
            for k, x in diffs[info["domain"]].items():
                if not x.is_empty():
                    fail("implants", "%s differs from the %s profile by %.4f um2 (edges at y %s)"
                         % (k, info["domain"], x.area() * 1e-6, [um(y) for y in h_edges(have[k])]))
    else:
        info["domain"] = "shift"
        exp = strips(T, "lv", W / 1000.0)
        for k in ("nsdm", "psdm"):
            x = have[k] ^ exp[k]
            if not x.is_empty():
                fail("implants", "%s is not the full-width template strip (%.4f um2 differ)" % (k, x.area() * 1e-6))
        ok = {"lvtn": {d(v) for v in T["lvtn_y"]},
              "hvtp": {d(v) for v in T["hvtp_y"]} | {d(T["hvtp_hd_y0"]), H, H - d(T["hvtp_corner"])}}
        for k, allowed in ok.items():
            bad = [y for y in h_edges(have[k]) if y not in allowed]
            if bad:
                fail("implants", "%s has edges at y %s (template heights %s)"
                     % (k, [um(y) for y in bad], sorted(um(y) for y in allowed)))
            outside = have[k] - db.Region(db.Box(0, -H, W, 2 * H))
            if not outside.is_empty():
                fail("implants", "%s reaches past the cell's side edges" % k)

    # ---- devices (extracted netlist) ---------------------------------------
    F += device_rules(c.net["devices"], info["domain"])
    return F, info


def device_rules(devs, domain):
    """[(rule, message)] of the device rules for a cell of domain lv, hd or shift."""
    F = []
    fail = lambda rule, msg: F.append((rule, msg))
    if not devs:
        fail("devices", "extracted netlist has no devices")
    for dv in devs:
        if dv["model"] == "nfet_01v8_lvt" and not dv["w"] >= 0.42 - 1e-9:
            fail("lvt_width", "%s nfet_01v8_lvt W=%g < 0.42 um" % (dv["name"], dv["w"]))
        if len(dv["nets"]) != 4:
            fail("devices", "%s (%s) has %d terminals, expected d g s b" % (dv["name"], dv["model"], len(dv["nets"])))
    devs = [dv for dv in devs if len(dv["nets"]) == 4]
    if domain in ("lv", "hd"):
        allowed = LV_SET if domain == "lv" else HD_SET
        for dv in devs:
            if dv["model"] not in allowed:
                fail("devices", "%s is %s; a %s cell allows only %s"
                     % (dv["name"], dv["model"], "0.5 V" if domain == "lv" else "1.8 V", " ".join(sorted(allowed))))
    elif domain == "shift":
        low_dev, low_gate = shifter_sides(devs)
        for dv in devs:
            n = dv["name"]
            if n in low_dev:
                allowed, side = LV_SET, "0.5 V side: powered from VDDL"
            elif n in low_gate:
                # a 1.8 V stage input driven from 0.5 V: an nfet of either Vt, or an hvt pfet
                allowed, side = {"nfet_01v8_lvt", "nfet_01v8", "pfet_01v8_hvt"}, "1.8 V stage gated from 0.5 V"
            else:
                allowed, side = HD_SET, "1.8 V side"
            if dv["model"] not in allowed:
                fail("devices", "%s is %s (%s); allowed %s" % (n, dv["model"], side, " ".join(sorted(allowed))))
            if dv["model"].startswith("pfet"):
                bulk = dv["nets"][3]
                if n in low_dev and bulk != "VDDL":
                    fail("pfet_well", "%s is a 0.5 V-side pfet with bulk %s (want its own VDDL nwell)" % (n, bulk))
                if n not in low_dev and bulk == "VDDL":
                    fail("pfet_well", "%s is a 1.8 V-side pfet in the VDDL nwell" % n)
    return F


def shifter_sides(devs):
    """Names of devices powered from VDDL (channel-connected to it) and of devices
    gated by the 0.5 V side (A, VDDL, or a node of a VDDL-powered group)."""
    parent = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    for dv in devs:
        a, s = dv["nets"][0], dv["nets"][2]
        find(dv["name"])
        for n in (a, s):
            if n not in SUPPLIES:
                parent[find("net:" + n)] = find(dv["name"])
    groups = {}
    for dv in devs:
        groups.setdefault(find(dv["name"]), []).append(dv)
    low_dev, low_nets = set(), {"A"}
    for g in groups.values():
        if any("VDDL" in (dv["nets"][0], dv["nets"][2]) for dv in g):
            low_dev |= {dv["name"] for dv in g}
            low_nets |= {n for dv in g for n in (dv["nets"][0], dv["nets"][2]) if n not in SUPPLIES}
    # gated by the 0.5 V side: by A, by a node of a VDDL-powered group, or by VDDL itself
    low_gate = {dv["name"] for dv in devs if dv["nets"][1] in low_nets | {"VDDL"}}
    return low_dev, low_gate


def run_audit(rows, T, tag="guard_audit"):
    """Audit every row; print verdicts; return {cell: [rules]}."""
    result = {}
    for row in rows:
        c = Cell(row)
        F, info = audit(c, T)
        for rule, msg in F:
            print("%s: FAIL %s %s: %s" % (tag, c.name, rule, msg))
        result[c.name] = sorted({r for r, _ in F})
        print("%s: %s %s (domain %s, %s sites, %d devices)%s"
              % (tag, "ok  " if not F else "FAIL", c.name, info["domain"], info.get("sites", "?"),
                 len(c.net["devices"]), "" if not F else " -- " + " ".join(result[c.name])))
    return result


# ---------------------------------------------------------------------------
# Self-test: damaged copies, each must fail its rule
# ---------------------------------------------------------------------------
def family(cell):
    if re.match(r"yafl__(tspc|tgl)", cell):
        return "flops"
    if re.match(r"yafl__(lsup|iso)", cell):
        return "crossing"
    if re.match(r"yafl__(clkinv|clkbuf|buf)", cell):
        return "buffers"
    return "other"


def damaged_copies(rows, T, outdir):
    """Yield (fault, expected_rule, row, must_fail) for damaged copies written under outdir:
    every fault on every cell the audit passes (the guard is tested, not the cells: the
    guard_audit check reports the others), the VDDL faults on every cell with VDDL."""
    clean = [r for r in sorted(rows, key=lambda r: r["cell"]) if not audit(Cell(r), T)[0]]
    if not clean:
        raise InputError("no cell passes the audit: nothing to damage")
    for base in clean:
        print("guard_audit selftest: %s cell %s" % (family(base["cell"]), base["cell"]))
        for fault in FAULTS:
            yield from make_fault(fault, base, T, outdir)
    vddl_real = [r for r in clean if "VDDL" in read_spice(r["spice"], r["cell"])["ports"]]
    if not vddl_real:
        print("guard_audit selftest: VDDL faults on %s (no cell with VDDL yet: a VDDL met2 pin "
              "is added to a copy first)" % clean[0]["cell"])
    for base in vddl_real or clean[:1]:
        for fault in ("vddl_clean", "vddl_layer", "vddl_rail"):
            yield from make_fault(fault, base, T, outdir, synth=not vddl_real)


FAULTS = ["areaid_sc", "height", "width_sites", "pin_li", "pin_track", "pin_clock", "lef_pin_shape",
          "nwell", "implants", "devices", "lvt_width"]


def make_fault(fault, base, T, outdir, synth=False):
    cell = base["cell"]
    d = lambda v: int(round(v * 1000))
    ly = db.Layout()
    ly.read(base["gds"])
    top = ly.cell(cell)
    lef = open(base["lef"]).read()
    spice = open(base["spice"]).read()
    lefd = read_lef(base["lef"])
    W = d(lefd["size"][0])
    H = d(T["height"])
    lay = lambda k: ly.layer(*(L[k] if k in L else k))
    signal = sorted(p for p, v in lefd["pins"].items() if v["use"] not in ("POWER", "GROUND")
                    and p not in POWER_PINS)
    expect, must_fail = fault, True

    def shapes(ld):
        return list(top.shapes(ly.layer(*ld)).each())

    def label_of(name, ld):
        for s in shapes(ld):
            if s.is_text() and s.text_string == name:
                return s
        return None

    if synth or fault.startswith("vddl_"):
        if synth:
            # a VDDL met2 pin across the cell at mid height, alone on its net
            y1, y2 = d(1.19 - 0.14), d(1.19 + 0.14)
            top.shapes(lay("met2")).insert(db.Box(0, y1, W, y2))
            top.shapes(ly.layer(*PIN["met2"])).insert(db.Box(0, y1, W, y2))
            top.shapes(ly.layer(*LABEL["met2"])).insert(db.Text("VDDL", db.Trans(db.Point(W // 2, d(1.19)))))
            pin = ("  PIN VDDL\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n      LAYER met2 ;\n"
                   "        RECT 0.000 %.3f %.3f %.3f ;\n    END\n  END VDDL\n" % (y1 / 1e3, W / 1e3, y2 / 1e3))
            lef = lef.replace("  PIN VGND\n", pin + "  PIN VGND\n", 1)
            spice = re.sub(r"^(\.subckt %s .*)$" % re.escape(cell), r"\1 VDDL", spice, count=1, flags=re.M)
        if fault == "vddl_clean":
            expect, must_fail = "vddl_layer vddl_rail", False
        elif fault == "vddl_layer":
            # the VDDL label and pin shape drawn on met1 instead of met2
            lab = label_of("VDDL", LABEL["met2"])
            t = lab.text
            lab.delete()
            top.shapes(ly.layer(*LABEL["met1"])).insert(t)
            lef = re.sub(r"(PIN VDDL.*?LAYER )met2", r"\1met1", lef, count=1, flags=re.S)
        elif fault == "vddl_rail":
            # mission fault: the VDDL met2 pin moved onto the VPWR rail, via1 down to it
            pins = [s for s in shapes(PIN["met2"])]
            lab = label_of("VDDL", LABEL["met2"])
            hr = d(T["rail_m1_h"] / 2)
            yb, yt = H - hr, H + hr
            region = db.Region()
            for s in pins:
                region.insert(s.box)
            bb = region.bbox()
            m2 = top.shapes(lay("met2"))
            m2.insert(db.Box(bb.left, yb, bb.right, yt))
            for s in pins:
                s.box = db.Box(bb.left, yb, bb.right, yt)
            for x in range(bb.left + 200, bb.right - 200, 460):
                top.shapes(lay("via")).insert(db.Box(x, H - 75, x + 150, H + 75))
            lab.text = db.Text("VDDL", db.Trans(db.Point(lab.text.trans.disp.x, H)))
            lef = re.sub(r"(PIN VDDL.*?RECT )\S+ \S+ \S+ \S+", r"\g<1>%.3f %.3f %.3f %.3f"
                         % (bb.left / 1e3, yb / 1e3, bb.right / 1e3, yt / 1e3), lef, count=1, flags=re.S)
    elif fault == "areaid_sc":
        ly.clear_layer(lay("areaid"))
        top.shapes(lay("areaid")).insert(db.Box(0, 0, W - 460, H))
    elif fault == "height":
        for k in ("bound_mag", "bound_kit", "areaid"):
            for s in list(top.shapes(lay(k)).each()):
                s.box = db.Box(0, 0, W, H + 340)
    elif fault == "width_sites":
        for k in ("bound_mag", "bound_kit", "areaid"):
            for s in list(top.shapes(lay(k)).each()):
                s.box = db.Box(0, 0, W + 230, H)
    elif fault == "pin_li":
        p = signal[0]
        lab = label_of(p, LABEL["li1"])
        pt = lab.text.trans.disp
        t = lab.text
        lab.delete()
        top.shapes(ly.layer(*LABEL["met1"])).insert(t)
        top.shapes(ly.layer(*PIN["met1"])).insert(db.Box(pt.x - 85, pt.y - 85, pt.x + 85, pt.y + 85))
        expect = "pin_li"
    elif fault == "pin_track":
        # the LEF port of the first signal pin shrunk to a 0.05 um square inside
        # its first li1 rectangle, off every track point (still on its shape)
        p = signal[0]
        rects = [r for l, r in lefd["pins"][p]["ports"] if l == "li1"]
        x1, y1, x2, y2 = (d(v) for v in rects[0])
        sq = None
        for x in range(x1, x2 - 50 + 1, 5):
            for y in range(y1, y2 - 50 + 1, 5):
                b = db.Box(x, y, x + 50, y + 50)
                if not track_points(b, T):
                    sq = b
                    break
            if sq:
                break
        m = re.search(r"(PIN %s\b.*?PORT\s*)(.*?)(\s*END\n)" % re.escape(p), lef, re.S)
        lef = lef[:m.start(2)] + "LAYER li1 ;\n        RECT %.3f %.3f %.3f %.3f ;" % (
            sq.left / 1e3, sq.bottom / 1e3, sq.right / 1e3, sq.top / 1e3) + lef[m.end(2):]
    elif fault == "pin_clock":
        # a flop's CLK becomes USE SIGNAL; in a cell without CLK a signal pin becomes USE CLOCK
        p = "CLK" if "CLK" in lefd["pins"] else signal[0]
        lef, n = re.subn(r"(PIN %s\n(?:(?!  END).*\n)*?    USE )\w+" % p,
                         r"\g<1>%s" % ("SIGNAL" if p == "CLK" else "CLOCK"), lef, count=1)
        assert n, "pin_clock fault: no USE line in PIN %s" % p
    elif fault == "lef_pin_shape":
        # first li1 RECT of the first signal pin moved one site right, off its shape
        p = signal[0]
        m = re.search(r"PIN %s\b.*?LAYER li1 ;\s*RECT (\S+) (\S+) (\S+) (\S+) ;" % re.escape(p), lef, re.S)
        x1, y1, x2, y2 = (float(v) for v in m.groups())
        new = "RECT %.3f %.3f %.3f %.3f ;" % (x1 + 0.46, y1, x2 + 0.46, y2)
        lef = lef[:m.start(1) - 5] + new + lef[m.end(4) + 2:]
    elif fault == "nwell":
        top.shapes(lay("nwell")).insert(db.Box(-190, d(T["nwell_y0"]) - 40, W + 190, d(T["nwell_y0"])))
    elif fault == "implants":
        top.shapes(lay("psdm")).insert(db.Box(0, d(T["psdm_y"][0]) - 100, W, d(T["psdm_y"][0])))
    elif fault == "devices":
        # the first pfet becomes a low-Vt pfet: allowed in no domain
        spice, n = re.subn(r"sky130_fd_pr__pfet_01v8(_hvt)?\b", "sky130_fd_pr__pfet_01v8_lvt", spice, count=1)
        if not n:
            spice = re.sub(r"sky130_fd_pr__nfet_01v8(_lvt)?\b", "sky130_fd_pr__special_nfet_01v8", spice, count=1)
    elif fault == "lvt_width":
        spice, n = re.subn(r"(sky130_fd_pr__nfet_01v8_lvt\b[^\n]*?\bw=)[\d.]+", r"\g<1>0.36", spice, count=1)
        if not n:
            print("guard_audit selftest: %s has no lvt nfet: lvt_width fault does not apply to it" % cell)
            return
    out = os.path.join(outdir, fault + "__" + cell)
    os.makedirs(out, exist_ok=True)
    row = {"cell": cell, "gds": os.path.join(out, cell + ".gds"), "lef": os.path.join(out, cell + ".lef"),
           "spice": os.path.join(out, cell + ".lvs.spice")}
    ly.write(row["gds"])
    open(row["lef"], "w").write(lef)
    open(row["spice"], "w").write(spice)
    yield fault, expect, row, must_fail


def run_selftest(rows, T, outdir):
    missed = 0
    lines = []
    base_res = {}
    for fault, expect, row, must_fail in damaged_copies(rows, T, outdir):
        base = [r for r in rows if r["cell"] == row["cell"]][0]
        if row["cell"] not in base_res:
            base_res[row["cell"]] = run_audit([base], T, tag="  audit(clean)")[row["cell"]]
        res = run_audit([row], T, tag="  audit(%s)" % fault)[row["cell"]]
        hit = [r for r in expect.split() if r in res]
        pre = [r for r in expect.split() if r in base_res[row["cell"]]]
        if must_fail and pre:
            ok = False
            verdict = "INCONCLUSIVE: the clean cell already fails %s" % pre
        elif must_fail:
            ok = bool(hit)
            verdict = "caught by %s" % expect if ok else "NOT caught (rules failed: %s)" % (res or "none")
        else:
            ok = not hit
            verdict = "clean copy passes %s" % expect if ok else "clean copy FAILS %s" % hit
        missed += not ok
        lines.append("%-14s %-24s %s" % (fault, row["cell"], verdict))
    # the shifter device rules on a netlist fixture (real shifters may not exist yet)
    fx = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tests", "cases",
                      "guards_shifter_devices.spice")
    base = read_spice(fx, "guards_shifter")["devices"]

    def variant(name, **chg):
        return [dict(dv, **chg) if dv["name"] == name else dv for dv in base]
    for fault, expect, devs, must_fail in (
            ("shift_clean", "devices pfet_well", base, False),
            ("shift_lvt_out", "devices", variant("XN4", model="nfet_01v8_lvt"), True),
            ("shift_std_low", "devices", variant("XN1", model="nfet_01v8"), True),
            ("shift_hvt_low", "devices", variant("XP1", model="pfet_01v8_hvt"), True),
            ("shift_pwell", "pfet_well", variant("XP1", nets=["AB", "A", "VDDL", "VPB"]), True),
            ("shift_lvtw", "lvt_width", variant("XN2", w=0.36), True)):
        res = sorted({r for r, _ in device_rules(devs, "shift")})
        for r, m in device_rules(devs, "shift"):
            print("  devices(%s): FAIL %s: %s" % (fault, r, m))
        hit = [r for r in expect.split() if r in res]
        ok = bool(hit) if must_fail else not hit
        missed += not ok
        lines.append("%-14s %-24s %s" % (fault, "guards_shifter (fixture)",
                     ("caught by %s" % expect if ok else "NOT caught (%s)" % (res or "none")) if must_fail
                     else ("clean fixture passes %s" % expect if ok else "clean fixture FAILS %s" % hit)))
    print("\nguard_audit selftest: damage | cell | verdict")
    for l in lines:
        print("  " + l)
    print("guard_audit selftest: %d of %d damaged copies %s" %
          (len(lines) - missed, len(lines), "caught" if not missed else "right, %d MISSED" % missed))
    return 1 if missed else 0


def main():
    g = globals()
    try:
        T = template(g.get("rules_file", "gen/yafl.tcl"))
        rows = read_manifest(g["manifest"])
        if not rows:
            raise InputError("manifest %s lists no cells" % g["manifest"])
        if g.get("selftest"):
            return run_selftest(rows, T, g["selftest"])
        res = run_audit(rows, T)
    except InputError as e:
        print("guard_audit: input error: %s" % e)
        return 2
    except KeyError as e:
        print("guard_audit: missing -rd %s" % e)
        return 2
    bad = [c for c, r in res.items() if r]
    print("guard_audit: %d cells, %d clean, %d with violations%s"
          % (len(res), len(res) - len(bad), len(bad), (": " + " ".join(bad)) if bad else ""))
    return 1 if bad else 0


try:
    _st = main()
except Exception as _e:          # a crash is a tool failure, never a verdict
    import traceback
    traceback.print_exc()
    print("guard_audit: internal error: %s" % _e)
    _st = 2
sys.exit(_st)
