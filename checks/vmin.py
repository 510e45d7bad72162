#!/usr/bin/env python3
"""Minimum supply of the kit's cells (issue 11): the lowest supply at which the
extracted cell still passes its own functional test, in 10 mV steps, at a
stated clock, beside the kit's dfxtp_1 and gates in the same bench.

  vmin.py flop CORNER OUT CELL NETLIST      one flop (or dfxtp_1): the 40-bit
      pattern at 10 kHz plus the static-hold test (checks/corner_deck.py
      --verdict 10e3), at 0.50 V, 0.49 V, ... down to the first failure;
      writes OUT (lines "V <volts> <pass 0/1>", then "VMIN <volts>")
  vmin.py comb CORNER OUT SPEC...          combinational cells (SPEC =
      cell:netlist:lef:verilog): every input combination held 100 us (a 10 kHz
      rate: 5 kHz of toggling), transient and DC, full levels equal to the model
      (checks/guard_func.py) at 0.50 V down by 10 mV until every cell failed
      once; the up-shifters sweep VDDL with VPWR at 1.8 V.  Writes OUT
      ("V <volts> <cell> <pass>" lines, then "VMIN <cell> <volts>")
  vmin.py ladder CORNER VDD OUT CELL NETLIST   the full clock ladder at VDD
      (the plot's points): OUT = corner_deck's results
  vmin.py point CORNER VDD CELL NETLIST     one flop at one supply: exit 0 pass, 1 fail

CORNER: tt25 (tt, 25 C) or ssn40 (ss, -40 C).  A step that fails ends the scan:
the minimum supply is the lowest of the unbroken run of passes from 0.50 V.
Exit 2 = tool or input failure.
"""
import os, subprocess, sys, tempfile
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ctl_wrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = {"tt25": ("tt", 25), "ssn40": ("ss", -40)}
VTOP, VBOTTOM, VSTEP = 0.50, 0.15, 0.01
COARSE = 0.05                  # flops: coarse steps first, then VSTEP below the last pass
CLOCK = 10e3                   # the stated clock (issue 11: 10 kHz)
COMB_STEP = 100e-6             # hold per input combination in the comb bench
PATTERN = os.path.join(ROOT, "tests", "cases", "pattern40.txt")
PLOT_VDD = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55]


def run(cmd, **kw):
    return subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT, **kw)


def flop_point(corner, vdd, cell, netlist, tmp, ladder=False):
    """corner_deck at VDD: (pass, result lines)."""
    model, temp = CORNERS[corner]
    deck, res = os.path.join(tmp, "deck.sp"), os.path.join(tmp, "results")
    # a reset/set flop (yafl__dfrtp/dfstp): its control tied to VPWR, inactive
    # (checks/ctl_wrap.py, as checks/dfr_corners.sh wraps it for the corners)
    netlist, cell = ctl_wrap.wrap(netlist, cell, tmp)
    args = [] if ladder else ["--verdict", "%g" % CLOCK]
    r = run(["python3", "checks/corner_deck.py"] + args + [netlist, cell, model, str(temp), "%.2f" % vdd,
                                                            PATTERN, deck, res])
    if r.returncode:
        sys.exit("vmin: corner_deck failed: %s" % r.stderr.strip()[:300])
    if os.path.exists(res):
        os.remove(res)
    run(["ngspice", "-b", deck], env=dict(os.environ, OMP_NUM_THREADS="1"))
    lines = open(res).read().splitlines() if os.path.exists(res) else []
    if "E done" not in lines:
        sys.exit("vmin: ngspice did not finish %s at %.2f V (%s)" % (cell, vdd, deck))
    ok = True
    for l in lines:
        w = l.split() or [""]
        if w[0] == "R" and float(w[1]) <= CLOCK and int(float(w[2])) + int(float(w[3])) > 0:
            ok = False
        if w[0] == "S" and not ((float(w[2]) > 0.9 * vdd) if int(w[3]) else (float(w[2]) < 0.1 * vdd)):
            ok = False
    return ok, lines


def steps():
    v = VTOP
    while v >= VBOTTOM - 1e-9:
        yield round(v, 2)
        v -= VSTEP


def flop(a):
    """Coarse (50 mV) down from 0.50 V to the first failure, then 10 mV steps
    down from 40 mV above it: the same answer as a 10 mV scan wherever the
    flop does not fail at a supply between two passing coarse steps (each
    coarse pass is re-checked by no finer run; the report says so)."""
    corner, out, cell, netlist = a
    with tempfile.TemporaryDirectory(dir=tmpdir()) as tmp:
        rows, vmin = [], None
        def at(v):
            ok, _ = flop_point(corner, v, cell, os.path.abspath(netlist), tmp)
            rows.append("V %.2f %d" % (v, ok))
            print("[vmin %s] %s %.2f V: %s" % (corner, cell, v, "pass" if ok else "fail"), flush=True)
            return ok
        v, fail = VTOP, None
        while v >= VBOTTOM - 1e-9:
            if not at(v):
                fail = v; break
            vmin = v
            v = round(v - COARSE, 2)
        if fail is not None and vmin is not None:
            v = round(fail + COARSE - VSTEP, 2)
            while v > fail + 1e-9 and at(v):
                vmin = v
                v = round(v - VSTEP, 2)
    write(out, rows + ["VMIN %s" % ("%.2f" % vmin if vmin is not None else "none")])
    return 0


def comb(a):
    corner, out, specs = a[0], a[1], a[2:]
    model, temp = CORNERS[corner]
    alive = {s.split(":")[0]: s for s in specs}
    rows, vmin = [], {c: None for c in alive}
    with tempfile.TemporaryDirectory(dir=tmpdir()) as tmp:
        for v in steps():
            if not alive:
                break
            env = dict(os.environ, GF_VL="%.2f" % v, GF_TEMP=str(temp), GF_STEP="%g" % COMB_STEP,
                       OMP_NUM_THREADS="1")
            sp = [":".join(s.split(":")[:3]) for s in alive.values()]
            models = list(dict.fromkeys(s.split(":")[3] for s in alive.values()))   # one file, many kit cells
            if run(["python3", "checks/guard_func.py", "deck", model, tmp] + sp, env=env).returncode:
                sys.exit("vmin: guard_func deck failed")
            r = run(["iverilog", "-g2012", "-o", os.path.join(tmp, "tb.vvp")] + models + [os.path.join(tmp, "tb.v")])
            if r.returncode:
                sys.exit("vmin: iverilog: %s" % r.stderr[:300])
            with open(os.path.join(tmp, "model.txt"), "w") as f:
                subprocess.run(["vvp", "-n", os.path.join(tmp, "tb.vvp")], stdout=f, cwd=ROOT)
            run(["ngspice", "-b", os.path.join(tmp, "deck.sp")], env=env)
            r = run(["python3", "checks/guard_func.py", "compare", tmp])
            verdict = {}
            for l in r.stdout.splitlines():
                w = l.split()
                if len(w) >= 3 and w[0] == "guard_func:":
                    verdict[w[2].rstrip(":")] = w[1] == "ok"
            for c in list(alive):
                ok = verdict.get(c, False)
                rows.append("V %.2f %s %d" % (v, c, ok))
                if ok:
                    vmin[c] = v
                else:
                    del alive[c]
            print("[vmin %s] %.2f V: %d cells still pass" % (corner, v, len(alive)), flush=True)
    write(out, rows + ["VMIN %s %s" % (c, "%.2f" % m if m is not None else "none") for c, m in sorted(vmin.items())])
    return 0


def ladder(a):
    corner, vdd, out, cell, netlist = a
    with tempfile.TemporaryDirectory(dir=tmpdir()) as tmp:
        _, lines = flop_point(corner, float(vdd), cell, os.path.abspath(netlist), tmp, ladder=True)
    write(out, lines)
    return 0


def point(a):
    corner, vdd, cell, netlist = a
    with tempfile.TemporaryDirectory(dir=tmpdir()) as tmp:
        ok, _ = flop_point(corner, float(vdd), cell, os.path.abspath(netlist), tmp)
    print("vmin point: %s %s %s V: %s" % (cell, corner, vdd, "pass" if ok else "fail"))
    return 0 if ok else 1


def tmpdir():
    d = os.path.join(ROOT, "build", "tmp")
    os.makedirs(d, exist_ok=True)
    return d


def write(path, rows):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(rows) + "\n")
    os.replace(path + ".tmp", path)


if __name__ == "__main__":
    a = sys.argv[1:]
    cmds = {"flop": (flop, 4), "comb": (comb, None), "ladder": (ladder, 5), "point": (point, 4)}
    if not a or a[0] not in cmds or (cmds[a[0]][1] and len(a) - 1 != cmds[a[0]][1]):
        sys.exit(__doc__)
    if a[1] not in CORNERS:
        sys.exit("vmin: corner %s is not one of %s" % (a[1], ", ".join(CORNERS)))
    sys.exit(cmds[a[0]][0](a[1:]))
