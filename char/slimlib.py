#!/usr/bin/env python3
"""Write a slim SKY130 ngspice model library holding only the devices of the kit.

    python3 char/slimlib.py OUT_FILE        (normally build/models/sky130_slim.lib.spice)

The full library ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice) takes
about 8.5 s to load because every corner section pulls in every SKY130 device.
For each corner section below this script follows the section's .include tree
exactly as ngspice would (paths relative to the including file), then keeps:
  - every .option line (e.g. '.option scale=1.0u', which all of the kit relies on);
  - the .subckt/.model blocks reachable from DEVICES (names used inside a kept
    block are followed: subckts, '<name>_model' / binned '<name>.N' models);
  - every global .param statement defining a name that a kept block or a kept
    .param uses (transitively), plus the section's own MC_*_SWITCH/factor params.
Everything kept stays in the original order. A file of which only .param/.option
lines are needed is referenced whole by absolute path ('.include'); the kept
blocks are written inline. Nothing from the PDK is copied into the repository:
the output goes to build/ (git-ignored) and is rebuilt by mk/models.mk.

A deck selects a corner the same way as with the full library:
    .lib /abs/path/build/models/sky130_slim.lib.spice tt
Mismatch: the sections <corner>_mm set MC_MM_SWITCH=1 like the full library's;
a deck may also write '.param mc_mm_switch=1' after the .lib line, as with the
full library (the switch params are kept verbatim).
char/slimlib_check.sh proves the result simulates identically to the full library.
"""
import os
import re
import sys

# Devices the kit instantiates: its own cells (nfet_01v8_lvt, pfet_01v8, nfet_01v8,
# pfet_01v8_hvt) and every device of sky130_fd_sc_hd.spice (reference cells).
DEVICES = [
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__special_pfet_01v8_hvt",
    "sky130_fd_pr__diode_pw2nd_05v5",
    "sky130_fd_pr__res_generic_po",
]
SECTIONS = ["tt", "ss", "ff", "sf", "fs", "tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm"]

IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")
DEFINED = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")


class SlimError(Exception):
    pass


def logical_lines(path):
    """[(path, lineno, [physical lines])]: one entry per SPICE statement ('+' joins)."""
    out = []
    try:
        f = open(path, errors="replace")
    except OSError as e:
        raise SlimError("cannot read %s: %s" % (path, e))
    with f:
        last = None                     # last statement that is not a comment
        for n, raw in enumerate(f, 1):
            s = raw.rstrip("\r\n")
            t = s.lstrip()
            if t.startswith("+") and last is not None:
                last[2].append(s)       # ngspice drops comments before joining '+'
            elif t.startswith("*") or not t:
                out.append((path, n, [s]))
            else:
                last = (path, n, [s])
                out.append(last)
    return out


def key(stmt):
    t = stmt[2][0].split()
    return t[0].lower() if t else ""


def lib_section(path, name):
    res, on, found = [], False, False
    for st in logical_lines(path):
        t = st[2][0].split()
        k = key(st)
        if k == ".lib" and len(t) == 2:
            on = t[1].lower() == name.lower()
            found = found or on
            continue
        if k == ".endl":
            on = False
            continue
        if on:
            res.append(st)
    if not found:
        raise SlimError("section '%s' not found in %s" % (name, path))
    return res


def flatten(stmts, seen=()):
    """Expand .include / .lib file section recursively, in order."""
    for st in stmts:
        k = key(st)
        t = st[2][0].split()
        if k in (".include", ".inc", ".lib") and len(t) >= 2:
            f = os.path.normpath(os.path.join(os.path.dirname(st[0]), t[1].strip("\"'")))
            if f in seen:
                raise SlimError("include loop at %s" % f)
            sub = logical_lines(f) if k != ".lib" else lib_section(f, t[2])
            for x in flatten(sub, seen + (f,)):
                yield x
        else:
            yield st


def parse(stmts):
    """Items in order: dict(kind=block|param|option|section_param, ...)."""
    items, cur, depth = [], None, 0
    for st in stmts:
        k = key(st)
        first = st[2][0].strip()
        if cur is not None:
            cur["stmts"].append(st)
            if k == ".subckt":
                depth += 1
            elif k == ".ends":
                depth -= 1
                if depth == 0:
                    items.append(cur)
                    cur = None
            continue
        if k == "" or first.startswith("*") or first.startswith("$"):
            continue
        if k == ".subckt":
            cur = {"kind": "block", "name": st[2][0].split()[1].lower(), "stmts": [st]}
            depth = 1
        elif k == ".model":
            items.append({"kind": "block", "name": st[2][0].split()[1].lower(), "stmts": [st]})
        elif k == ".param":
            text = " ".join(code(l).lstrip().lstrip("+") for l in st[2])[len(".param"):]
            items.append({"kind": "param", "defs": {m.lower() for m in DEFINED.findall(text)},
                          "stmts": [st]})
        elif k in (".option", ".options"):
            items.append({"kind": "option", "stmts": [st]})
        elif k == ".ends":
            raise SlimError("%s:%d: .ends without .subckt" % (st[0], st[1]))
        else:
            raise SlimError("%s:%d: top-level statement this script does not handle: %s"
                            % (st[0], st[1], first[:80]))
    if cur is not None:
        raise SlimError("unterminated .subckt %s" % cur["name"])
    return items


def code(line):
    """A physical line without comments ('*' lines, inline ';' and ' $')."""
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r";|\s\$", line, 1)[0]


def words(item):
    ws = set()
    for st in item["stmts"]:
        for l in st[2]:
            for w in IDENT.findall(code(l)):
                w = w.lower()
                ws.add(w)
                if "." in w:
                    ws.update(w.split("."))
    return ws


def slim_section(lib, section):
    """Kept items of one section, in order."""
    stmts = list(flatten(lib_section(lib, section)))
    items = parse(stmts)
    blocks, params = {}, {}
    for i, it in enumerate(items):
        if it["kind"] == "block":
            n = it["name"]
            blocks.setdefault(n, []).append(i)
            if "." in n:                      # binned model name.N also answers to name
                blocks.setdefault(n.split(".")[0], []).append(i)
        elif it["kind"] == "param":
            for d in it["defs"]:
                params.setdefault(d, []).append(i)
    missing = [d for d in DEVICES if d.lower() not in blocks]
    if missing:
        raise SlimError("section %s: cannot resolve device(s) %s (no .subckt/.model of that "
                        "name in the include tree of %s)" % (section, ", ".join(missing), lib))
    keep = set(i for i, it in enumerate(items) if it["kind"] == "option")
    todo = [i for d in DEVICES for i in blocks[d.lower()]]
    # the section's own switch/factor params (MC_MM_SWITCH ...) are always kept
    todo += [i for i, it in enumerate(items) if it["kind"] == "param" and it["stmts"][0][0] == lib]
    while todo:
        i = todo.pop()
        if i in keep:
            continue
        keep.add(i)
        for w in words(items[i]):
            todo.extend(blocks.get(w, ()))
            todo.extend(params.get(w, ()))
    return items, keep


COMMON = "slim_common"


def block_id(it):
    return (it["stmts"][0][0], it["stmts"][0][1])


def item_lines(it):
    f, n = block_id(it)
    out = ["* from %s:%d" % (f, n)]
    for st in it["stmts"]:
        if key(st) and not key(st).startswith("*"):             # comments dropped
            out.extend(st[2])
    return out


def render(lib, section, items, keep, shared, selfname):
    """Lines of one section: whole param/option-only files by .include, blocks inline,
    blocks shared by every section by one '.lib <this file> slim_common'.  This file is
    named by its absolute path: ngspice looks for a relative name in the current
    folder before the folder of the including file."""
    per_file = {}
    for i, it in enumerate(items):
        per_file.setdefault(it["stmts"][0][0], []).append(i)
    whole = set()
    for f, idx in per_file.items():
        if f != lib and any(i in keep for i in idx) and \
                all(items[i]["kind"] in ("param", "option") for i in idx) and \
                not any(key(st) in (".include", ".inc", ".lib") for st in logical_lines(f)):
            whole.add(f)
    out = [".lib %s" % section]
    done = set()
    nblk = 0
    for i, it in enumerate(items):
        f = it["stmts"][0][0]
        if f in whole:
            if f not in done:
                done.add(f)
                out.append('.include "%s"' % f)
            continue
        if i not in keep:
            continue
        if it["kind"] == "block" and block_id(it) in shared:
            if COMMON not in done:
                done.add(COMMON)
                out.append('.lib "%s" %s' % (selfname, COMMON))
            continue
        if it["kind"] == "block":
            nblk += 1
        out.extend(item_lines(it))
    out.append(".endl %s" % section)
    return out, nblk, len(whole)


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: python3 char/slimlib.py OUT_FILE\n")
        return 2
    out = argv[1]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = os.path.normpath(os.path.join(pdk, "sky130A/libs.tech/combined/sky130.lib.spice"))
    if not os.path.isfile(lib):
        sys.stderr.write("slimlib: %s not found (set PDK_ROOT)\n" % lib)
        return 1
    text = ["* sky130_slim.lib.spice -- written by char/slimlib.py; do not edit, do not commit.",
            "* Slim copy of %s with only these devices:" % lib,
            "*   " + " ".join(DEVICES),
            "* Sections: " + " ".join(SECTIONS),
            "* Use: .lib %s <section>" % os.path.abspath(out),
            ""]
    try:
        done = [(s,) + slim_section(lib, s) for s in SECTIONS]
        # blocks kept by every section (the corner-independent continuous models) are
        # written once, in section slim_common, which each section loads from this file
        ids = [set(block_id(it[0][i]) for i in it[1] if it[0][i]["kind"] == "block")
               for it in [(d[1], d[2]) for d in done]]
        shared = set.intersection(*ids)
        s0, items0, keep0 = done[0]
        text.append("* blocks common to all sections (loaded by each section below)")
        text.append(".lib %s" % COMMON)
        for i, it in enumerate(items0):
            if i in keep0 and it["kind"] == "block" and block_id(it) in shared:
                text.extend(item_lines(it))
        text.append(".endl %s" % COMMON)
        text.append("")
        for s, items, keep in done:
            lines, nblk, nwhole = render(lib, s, items, keep, shared, os.path.abspath(out))
            text.extend(lines)
            text.append("")
            if os.environ.get("SLIMLIB_VERBOSE"):
                sys.stderr.write("slimlib: %-6s %d of %d items kept (%d shared blocks, %d own "
                                 "blocks inline, %d whole files)\n"
                                 % (s, len(keep), len(items), len(shared), nblk, nwhole))
    except SlimError as e:
        sys.stderr.write("slimlib: error: %s\n" % e)
        return 1
    d = os.path.dirname(os.path.abspath(out))
    os.makedirs(d, exist_ok=True)
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(text) + "\n")
    os.replace(tmp, out)
    sys.stderr.write("slimlib: wrote %s (sections %s; %d devices)\n"
                     % (out, " ".join(SECTIONS), len(DEVICES)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
