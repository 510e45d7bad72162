#!/usr/bin/env python3
"""Spot re-simulation: each cell's checked arc at the re-simulation point only,
against a Liberty file, without a full characterisation (char/check.sh spot).

usage: spot.py run CORNER LIB OUTDIR JOBS [CELL...]
       spot.py cells LIB        the cells spot checks by default (one a line)

For every cell (default: every cell of LIB but the tie cells, which have no
input and no arc) the characteriser's own control code of the re-simulation
point (bench.py: the last section of the cell's bench, cut from the text the
characteriser writes, so the deck is the same bytes) runs in one ngspice
session of its own on the cell's R+C netlist (bench.netlist), and each value
of check.checked_arc is compared with LIB's interpolation (check.resim_one,
within check.TOL).  Cells run JOBS at a time (at most 3), each ngspice
single-threaded.

The session starts from SEED x plan.U0 (the bench's own first guess) instead
of the time scale the full bench carries to that point from the reference
point; the point's settle and time-step rules (retry at 3x, re-run at the
measured scale) decide the scale it reports at.  A flop's D lead is
plan.PHK_NLDM u, the table bench's first lead (char.py doubles it for a flop
whose setup needs more: TSPC at ss_n40C and ff_n40C; at 4 u every flop read
within 4.3 % of its tables at every corner, and 16 u moved none by over 2 %).
Not carried over either: the static bench's breakpoint source (v_bp), which the
full bench leaves set when it reaches this point; here it is flat.

Exit 0 every value within TOL, 1 a value out (FAIL lines), 2 could not run:
a missing file, an ngspice abort or error line, an unparsed result, a cell
with inputs but no checked arc in LIB, a cell named that LIB lacks.
"""
import concurrent.futures, json, math, os, re, subprocess, sys, time
import plan, bench, cellinfo, char, check, libread

# a session that runs this long is hung (a cell takes seconds)
TIMEOUT = float(os.environ.get("YAFL_SPOT_TIMEOUT", "900"))
MAX_JOBS = 3           # the machine is shared
# the time scale the point starts from, x plan.U0: above the point's own, so its
# first run is too coarse by the bench's rule and it reports at the scale it
# measured (the full bench starts it at the one measured at the reference point
# beside it).  Started below, a flop's D lead (plan.PHK_NLDM u) came out short:
# TSPC17-V1 at ff_n40C read cell_rise 9 % slow with 0.1-0.3 x U0.
SEED = 10


def lib_cells(lib):
    """[(cell, has input pins)] of LIB, in file order."""
    return [(c.args[0], any(p.attrs.get("direction") == "input" for p in c.find("pin")))
            for c in lib.find("cell")]


def tail(body, marker):
    """The re-simulation point's code: BODY from the last MARKER line on.  Its
    only results must be the pt_* keys (else the cut is wrong: exit 2)."""
    k = body.rfind("\n" + marker + "\n")
    if k < 0:
        raise ValueError("no '%s' in the bench text" % marker)
    t = body[k + 1:]
    keys = set(re.findall(r"echo R \S+ (\S+)", t))
    if not keys or any(not x.startswith("pt") for x in keys):
        raise ValueError("the cut bench text reports %s, not the pt_* point only" % sorted(keys))
    return t


def deck(info, corner, key):
    """Control code: the seed of the time scale the point starts from, the
    reset/set flop's control held high as in every CLK/D bench, then the
    characteriser's re-simulation section."""
    body = bench.BENCHES[info["family"]](info, corner, key, False)
    u0 = "%g" % (SEED * plan.U0[corner])
    if info["family"] == "flop":
        pre = ["set uc_1_%d = %s" % (plan.REF_SLEW, u0)]
        if info.get("ctl"):
            v = info["swing"]["Q"]
            pre.append("alter @v_%s[pwl] = [ 0 %g 1 %g ]" % (info["ctl"].lower(), v, v))
        return pre + [tail(body, "set ucur = $uc_1_%d" % plan.REF_SLEW)]
    return ["set uref = %s" % u0, tail(body, "set ucur = $uref")]


def simulate(cell, corner, outdir):
    """(doc for check.resim_one, None) or (None, why it could not run)."""
    t0 = time.time()
    try:
        c = plan.CORNERS[corner]
        info = cellinfo.at_corner(char.describe(cell), c["vdd"], c["vhv"])
        if not os.path.isfile(info["netlist"]):
            return None, "no netlist %s" % info["netlist"]
        if info["family"] not in bench.BENCHES:
            return None, "family %s has no bench" % info["family"]
        out = os.path.abspath(os.path.join(outdir, cell))
        os.makedirs(out, exist_ok=True)
        cir = os.path.join(out, "cell.cir")
        bench.netlist(info, corner, cir)
        key = info["key"]
        lines = ["* spot re-simulation of %s at %s (char/spot.py)" % (key, corner), ".control",
                 "set num_threads=1", "source %s" % cir, "set nrt = 0"] + deck(info, corner, key) + \
                ["echo R %s runs 0 0 $nrt" % key, ".endc", ".end"]
        sp, log = os.path.join(out, "spot.sp"), os.path.join(out, "spot.log")
        with open(sp, "w") as f:
            f.write("\n".join(lines) + "\n")
        with open(log, "w") as lf:
            rc = subprocess.run(["ngspice", "-b", sp], stdout=lf, stderr=subprocess.STDOUT, cwd=out,
                                env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=TIMEOUT).returncode
    except subprocess.TimeoutExpired:
        return None, "ngspice ran over %g s (%s)" % (TIMEOUT, os.path.join(outdir, cell, "spot.log"))
    except (cellinfo.CellError, OSError, KeyError, ValueError) as e:
        return None, str(e)
    res, errs = char.parse(log)
    if errs:
        return None, "%s (%s)" % (errs[0], log)
    runs = res.get("runs", {}).get("0,0", [None])[0]
    if rc != 0 or runs is None:
        return None, "ngspice exit %d, session did not finish (%s)" % (rc, log)
    meta = {x: info[x] for x in ("name", "family", "ins", "out", "truth", "arcs", "clock") if x in info}
    doc = dict(corner=corner, meta=meta, raw=res, resim=list(bench.resim_point(info, corner)),
               runs=int(runs), seconds=round(time.time() - t0, 1))
    try:
        vals = check.checked_arc(doc)[2]
    except (KeyError, IndexError) as e:
        return None, "no re-simulated point in %s (%s)" % (log, e)
    if not all(isinstance(v, float) and math.isfinite(v) and v > 0 for v in vals.values()):
        return None, "unparsed or non-positive value in %s: %s" % (log, vals)
    with open(os.path.join(out, "spot.json"), "w") as f:
        json.dump(doc, f, indent=1, sort_keys=True)
    return doc, None


def run(a):
    corner, libpath, outdir, jobs, names = a[0], a[1], a[2], int(a[3]), a[4:]
    if corner not in plan.CORNERS:
        print("spot: unknown corner %s" % corner); return 2
    if not os.path.isfile(libpath):
        print("spot: no %s" % libpath); return 2
    lib = libread.parse(open(libpath).read())
    have = dict(lib_cells(lib))
    problems = []
    for n in names:
        if n not in have:
            problems.append("%s: not in %s" % (n, libpath))
    for n, has_in in have.items():
        if names and n not in names:
            continue
        if not has_in:
            print("spot: %s has no input (tie cell): no arc" % n)
    cells = [n for n in (names or list(have)) if have.get(n)]
    for m in check.OMIT.findall(open(libpath).read()):
        print("spot: %s is not characterised at %s (the file says so): not checked" % (m[0], corner))
    if not cells:
        print("spot: no cell with an arc to check in %s" % libpath); return 2
    os.makedirs(outdir, exist_ok=True)
    # flops first: the longest sessions start early
    flop = lambda n: any(p.args[0] == "CLK" for p in lib.one("cell", n).find("pin"))
    order = sorted(cells, key=lambda n: (not flop(n), n))
    jobs = max(1, min(MAX_JOBS, jobs))
    t0 = time.time()
    with concurrent.futures.ThreadPoolExecutor(jobs) as ex:
        done = dict(zip(order, ex.map(lambda n: simulate(n, corner, outdir), order)))
    worst, bad, n = 0.0, [], 0
    for cell in sorted(cells):
        doc, why = done[cell]
        if doc is None:
            problems.append("%s: %s" % (cell, why)); continue
        try:
            e, b, k = check.resim_one(lib, doc)
        except (KeyError, ValueError, IndexError, ZeroDivisionError) as x:
            problems.append("%s: no checked arc in %s (%s)" % (cell, libpath, x)); continue
        worst, bad, n = max(worst, e), bad + b, n + k
    sims = [d for d, _ in done.values() if d]
    print("spot %s: %d cells, %d values, worst %.1f %% (limit %d %%); %d ngspice runs, %.0f s wall (%d jobs)"
          % (corner, len(sims), n, 100 * worst, 100 * check.TOL,
             sum(d["runs"] for d in sims), time.time() - t0, jobs))
    for b in bad:
        print("FAIL " + b)
    for p in problems:
        print("ERROR " + p)
    # a cell that could not run is never a pass
    return 2 if problems else 1 if bad else 0


def cells(a):
    for n, has_in in lib_cells(libread.parse(open(a[0]).read())):
        if has_in:
            print(n)
    return 0


def main(a):
    if len(a) >= 4 and a[0] == "run":
        return run(a[1:])
    if len(a) == 2 and a[0] == "cells":
        return cells(a[1:])
    print(__doc__); return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
