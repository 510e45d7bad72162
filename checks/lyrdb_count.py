#!/usr/bin/env python3
"""Count KLayout report-database (.lyrdb) items per category.

usage: lyrdb_count.py REPORT.lyrdb
Prints 'TOTAL n' then one line per violated rule (count, rule, description).
Exit 0 if there are no items, 1 if there are, 2 if the file is missing or
not a report database (KLayout itself exits 0 even on violations).
"""
import sys
import xml.etree.ElementTree as ET
from collections import Counter


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    try:
        root = ET.parse(argv[1]).getroot()
    except (OSError, ET.ParseError) as e:
        print("lyrdb_count: cannot read %s: %s" % (argv[1], e), file=sys.stderr)
        return 2
    if root.tag != "report-database":
        print("lyrdb_count: %s is not a report database" % argv[1], file=sys.stderr)
        return 2
    desc = {}
    for c in root.iter("category"):        # also nested sub-categories
        name, d = c.findtext("name"), c.findtext("description")
        if name is not None:
            desc[name] = d or ""
    # an item names its category as 'rule' (quoted); nested ones as 'a'.'b'
    hits = Counter(i.findtext("category", "?").replace("'", "")
                   for i in root.iter("item"))
    print("TOTAL %d" % sum(hits.values()))
    for rule, n in sorted(hits.items()):
        print("%6d  %s  %s" % (n, rule, desc.get(rule, desc.get(rule.split(".")[-1], ""))))
    return 1 if hits else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
