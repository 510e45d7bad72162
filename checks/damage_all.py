#!/usr/bin/env python3
"""damage_all.py -- glue for checks/damage_all.sh: reads reports, judges nothing else.

  damage_all.py regions_magic REGIONS BOXES TOTAL
  damage_all.py regions_klayout REGIONS LYRDB TOP
      errors of one DRC run of a grid layout (checks/damage_all.tcl grid) per region:
      prints "region CELL N" for every region, then "outside N" (errors in no region,
      or in a cell shared by all regions, e.g. a kit tap).  Exit 2 if the report cannot
      be read or its errors do not add up to its total (Magic: the report's TOTAL).
      REGIONS: "CELL x1 y1 x2 y2" (um); BOXES: "x1 y1 x2 y2<TAB>why" (checks/drc_magic.tcl
      DRC_BOXES); LYRDB: KLayout's report database (deep mode: an item names the cell
      it was found in, its coordinates are that cell's).
  damage_all.py lvs LIST LOG
      verdict of each compare of one checks/damage_lvs.tcl session, by checks/lvs.sh's
      rule: "TAG pass|fail|broke why".  pass = "Final result: Circuits match uniquely."
      and no property errors; broke = no report, no final result, a Tcl error, or a
      netgen complaint in that compare's messages (never a verdict).
"""
import re
import sys
import xml.etree.ElementTree as ET

MARGIN = 2.0   # um around a region's bbox; the grid's gaps are far larger


def read_regions(path):
    regs = []
    for line in open(path):
        t = line.split()
        if len(t) == 5:
            regs.append((t[0], [float(v) for v in t[1:]]))
    if not regs:
        raise SystemExit("damage_all: no regions in %s" % path)
    return regs


def place(regs, box):
    """The one region a box (x1 y1 x2 y2, um) lies in, or None."""
    x1, y1, x2, y2 = min(box[0], box[2]), min(box[1], box[3]), max(box[0], box[2]), max(box[1], box[3])
    hit = [c for c, (a, b, cc, d) in regs
           if x1 >= a - MARGIN and x2 <= cc + MARGIN and y1 >= b - MARGIN and y2 <= d + MARGIN]
    return hit[0] if len(hit) == 1 else None


def report(regs, counts, outside):
    for c, _ in regs:
        print("region %s %d" % (c, counts.get(c, 0)))
    print("outside %d" % outside)


def regions_magic(rpath, bpath, total):
    regs = read_regions(rpath)
    counts, outside, n = {}, 0, 0
    try:
        lines = open(bpath).read().splitlines()
    except OSError as e:
        print("damage_all: cannot read %s: %s" % (bpath, e), file=sys.stderr)
        return 2
    for line in lines:
        if not line.strip():
            continue
        xy, _, why = line.partition("\t")
        try:
            box = [float(v) for v in xy.split()]
        except ValueError:
            print("damage_all: unparsed box line: %s" % line, file=sys.stderr)
            return 2
        if len(box) != 4:
            print("damage_all: unparsed box line: %s" % line, file=sys.stderr)
            return 2
        n += 1
        c = place(regs, box)
        if c is None:
            outside += 1
            print("damage_all: error outside every region: %s" % line, file=sys.stderr)
        else:
            counts[c] = counts.get(c, 0) + 1
    if str(n) != str(total).strip():
        print("damage_all: %d boxes but the report's TOTAL is '%s'" % (n, total), file=sys.stderr)
        return 2
    report(regs, counts, outside)
    return 0


NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def regions_klayout(rpath, lpath, top):
    regs = read_regions(rpath)
    names = {c for c, _ in regs}
    try:
        root = ET.parse(lpath).getroot()
    except (OSError, ET.ParseError) as e:
        print("damage_all: cannot read %s: %s" % (lpath, e), file=sys.stderr)
        return 2
    if root.tag != "report-database":
        print("damage_all: %s is not a report database" % lpath, file=sys.stderr)
        return 2
    counts, outside = {}, 0
    for it in root.iter("item"):
        cell = (it.findtext("cell") or "").strip().strip("'")
        base = cell.split("$")[0]          # a deep-mode variant keeps its cell's name before '$'
        c = None
        if base.endswith("__taps") and base[:-6] in names:
            c = base[:-6]
        elif base in names:
            c = base
        elif base == top:
            vals = " ".join(v.text or "" for v in it.iter("value"))
            xy = [float(v) for v in NUM.findall(vals.split(":", 1)[-1])]
            if len(xy) >= 2:
                xs, ys = xy[0::2], xy[1::2]
                c = place(regs, (min(xs), min(ys), max(xs), max(ys)))
        if c is None:
            outside += 1
            print("damage_all: item outside every region: cell %s, %s" % (cell, it.findtext("category")),
                  file=sys.stderr)
        else:
            counts[c] = counts.get(c, 0) + 1
    report(regs, counts, outside)
    return 0


COMPLAINT = re.compile(r"no such|cannot|can't|unable|error", re.I)


def lvs(list_path, log_path):
    rows = [l.split() for l in open(list_path) if l.strip()]
    sect, cur, failed = {}, None, {}
    for line in open(log_path, errors="replace"):
        m = re.match(r"damage_lvs: (begin|end|failed) (\S+?):?(?: (.*))?$", line.rstrip("\n"))
        if m and m.group(1) == "begin":
            cur = m.group(2)
            sect[cur] = []
            continue
        if m and m.group(1) == "end":
            cur = None
            continue
        if m and m.group(1) == "failed":
            failed[m.group(2)] = m.group(3) or ""
            continue
        if cur is not None:
            sect[cur].append(line.rstrip("\n"))
    for tag, cell, lay, ref, rep in (r[:5] for r in rows):
        if tag not in sect:
            print("%s broke netgen never reached this compare" % tag)
            continue
        if tag in failed:
            print("%s broke netgen error: %s" % (tag, failed[tag][:200]))
            continue
        bad = [l for l in sect[tag] if COMPLAINT.search(l) and not re.search("property error", l, re.I)]
        if bad:
            print("%s broke netgen complained: %s" % (tag, bad[0].strip()[:200]))
            continue
        try:
            text = open(rep, errors="replace").read()
        except OSError:
            print("%s broke netgen wrote no report" % tag)
            continue
        final = [l for l in text.splitlines() if l.startswith("Final result:")]
        if not final:
            print("%s broke no final result in %s" % (tag, rep))
            continue
        if (re.search(r"^Final result: Circuits match uniquely\.", text, re.M)
                and not re.search(r"property errors|property mismatch|mismatched propert", text, re.I)):
            print("%s pass circuits match uniquely, no property errors" % tag)
        else:
            why = [l.strip() for l in text.splitlines() if re.match(r"(Final result|.*property errors)", l)]
            print("%s fail %s" % (tag, "; ".join(dict.fromkeys(why))[:200]))
    return 0


def main(a):
    if len(a) == 4 and a[0] == "regions_magic":
        return regions_magic(a[1], a[2], a[3])
    if len(a) == 4 and a[0] == "regions_klayout":
        return regions_klayout(a[1], a[2], a[3])
    if len(a) == 3 and a[0] == "lvs":
        return lvs(a[1], a[2])
    sys.exit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
