#!/usr/bin/env python3
"""Characterise one cell at one corner in one ngspice run; write Liberty.

usage: char.py run CORNER OUTDIR CELL[=NETLIST][@KEY] [--ref-only]
       char.py lib CORNER OUT.lib RESULTS.json ...

run: writes OUTDIR/cell.cir (the cell's circuit), OUTDIR/bench.sp (the
  control code of every measurement of the cell, run by ONE ngspice
  process: every transient after the first reuses the loaded models),
  OUTDIR/bench.log and OUTDIR/results.json, and prints one progress line.
  NETLIST defaults to build/ext/<cell>/<cell>.pex.spice; a cell outside
  cells/ (the kit's dfxtp_1, compared only) is described in REF.
  --ref-only: every table at the reference point only (comparison figures).
lib: one Liberty file from the results of every cell of a corner.

Why one process per cell and not one per corner: ngspice 45 gets slower at
every new circuit sourced into one session (the sky130 library is parsed
again and its global parameters pile up: 4.4 s, 12 s, 20 s for the 1st, 2nd
and 3rd circuit), so a corner is a make target over its cells instead.

Exit 0 = done, 1 = a bench reported a failure (results.json then holds the
errors: the cell is not characterised at that corner, and its Liberty file
says so), 2 = tool or input failure.
"""
import json, os, shutil, subprocess, sys, time
import plan, bench, cellinfo

ROOT = cellinfo.ROOT
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
KIT_LEF = os.path.join(KIT, "lef/sky130_fd_sc_hd.lef")

# Cells outside cells/: characterised with the same benches, for comparison only.
REF = {
    "sky130_fd_sc_hd__dfxtp_1": dict(ins=["CLK", "D"], out="Q", power=["VPB", "VPWR"],
                                    ground=["VGND", "VNB"], family="flop", function="IQ",
                                    clock="CLK", data="D"),
}


def describe(spec):
    """cellinfo dict of 'cell[=netlist][@key]'."""
    cell, _, rest = spec.partition("=")
    if "@" in cell:
        cell, _, key = cell.partition("@")
        netlist = ""
    else:
        netlist, _, key = rest.partition("@")
    if not netlist:
        netlist = os.path.join(ROOT, "build", "ext", cell, cell + ".pex.spice")
    if cell in REF:
        info = dict(REF[cell], name=cell, netlist=netlist)
        info["supply"] = {p: cellinfo.V_LOW for p in info["power"]}
        info["swing"] = {p: cellinfo.V_LOW for p in info["ins"] + [info["out"]]}
        info["related_power"] = {p: "VPWR" for p in info["ins"] + [info["out"]]}
    else:
        info = cellinfo.load(cell, netlist)
    info["drive"] = cellinfo.drive(cell)
    info["key"] = key or cell
    return info


def parse(log):
    """Result lines 'R cell key i j values...' -> {key: {'i,j': [floats]}}; errors."""
    res, errs = {}, []
    for line in open(log, errors="replace"):
        w = line.split()
        if not w:
            continue
        if w[0] == "R" and len(w) >= 5:
            vals = []
            for x in w[5:]:
                try:
                    vals.append(float(x))
                except ValueError:
                    vals.append(None)
            res.setdefault(w[2], {})["%s,%s" % (w[3], w[4])] = vals
        elif w[0] == "E":
            errs.append(line.strip())
    return res, errs


def run(corner, out, spec, ref_only):
    if corner not in plan.CORNERS:
        print("char: unknown corner %s" % corner, file=sys.stderr); return 2
    try:
        c = plan.CORNERS[corner]
        info = cellinfo.at_corner(describe(spec), c["vdd"], c["vhv"])
    except (cellinfo.CellError, OSError) as e:
        print("char: %s" % e, file=sys.stderr); return 2
    if not os.path.isfile(info["netlist"]):
        print("char: no netlist %s" % info["netlist"], file=sys.stderr); return 2
    final = os.path.abspath(out)
    # work in a private folder and rename at the end: two makes in one tree
    # (several people share it) must not write the same files
    out = "%s.tmp%d" % (final, os.getpid())
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    cir = os.path.join(out, "cell.cir")
    bench.netlist(info, corner, cir)
    # the flop bench's D lead (plan.PHK_NLDM u before the clock) must be twice the
    # setup it finds; a flop whose setup is longer (TSPC at cold or slow corners: SP
    # precharges slowly) is run again with the lead doubled, up to PHK_MAX
    info["phk"], dt = plan.PHK_NLDM, 0.0
    while True:
        rc, res, errs, t = session(info, corner, out, cir, ref_only)
        dt += t
        if info["family"] != "flop" or info["phk"] >= plan.PHK_MAX or \
                not any("setup beyond half the D lead" in e for e in errs):
            break
        info["phk"] *= 2
        print("[char %s] %s: setup beyond half the D lead, again with a lead of %g u"
              % (corner, info["key"], info["phk"] - 0.25), flush=True)
    runs = res.get("runs", {}).get("0,0", [None])[0]
    print("[char %s] %-32s %6.1f s  %s ngspice runs%s" % (corner, info["key"], dt, runs and int(runs),
                                                          "  (%d errors)" % len(errs) if errs else ""),
          flush=True)
    if rc != 0 or runs is None:
        shutil.rmtree(final, ignore_errors=True)
        os.rename(out, final)
        print("char: ngspice exit %d, bench did not finish (see %s)" % (rc, os.path.join(final, "bench.log")),
              file=sys.stderr)
        return 2
    for e in errs:
        print("char: %s" % e, file=sys.stderr)
    meta = {x: info[x] for x in ("name", "family", "ins", "out", "power", "ground", "supply", "swing",
                                 "related_power", "input_signal_level", "function", "drive", "arcs", "truth", "clock", "data",
                                 "ctl", "ctl_force", "ctl_kind")
            if x in info}
    meta["netlist"] = os.path.relpath(info["netlist"], ROOT)
    slews, loads, cidx, rs, rl = bench.grid(info, corner, ref_only)
    doc = dict(corner=corner, key=info["key"], meta=meta, ref_only=ref_only, raw=res,
               time=dict(seconds=round(dt, 1), runs=int(runs)), slews=slews, loads=loads,
               phk=info.get("phk"),
               cidx=cidx, ref=[rs, rl],
               pin_slews={p: plan.slews(corner, info["swing"][p]) for p in info["ins"]},
               resim=None if ref_only else list(bench.resim_point(info, corner)))
    if errs:
        # a cell the benches cannot characterise at this corner: recorded, so the
        # Liberty file says so (char.py lib) instead of the build stopping
        doc["errors"] = errs
    with open(os.path.join(out, "results.json"), "w") as f:
        json.dump(doc, f, indent=1, sort_keys=True)
    shutil.rmtree(final, ignore_errors=True)
    os.rename(out, final)
    return 1 if errs else 0


def session(info, corner, out, cir, ref_only):
    """One ngspice session of every measurement of the cell: (exit code, results,
    errors, seconds)."""
    body = bench.BENCHES[info["family"]](info, corner, info["key"], ref_only)
    deck = os.path.join(out, "bench.sp")
    with open(deck, "w") as f:
        f.write("\n".join(["* characterisation of %s at %s" % (info["key"], corner), ".control",
                           "set num_threads=1", "source %s" % cir, "set nrt = 0", body,
                           "echo R %s runs 0 0 $nrt" % info["key"], ".endc", ".end"]) + "\n")
    log = os.path.join(out, "bench.log")
    t0 = time.time()
    with open(log, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", deck], stdout=lf, stderr=subprocess.STDOUT, cwd=out,
                            env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    res, errs = parse(log)
    return rc, res, errs, time.time() - t0


def stamp_of(doc):
    """The input stamp of a run (char/stamp.py), from the files as they are now:
    make re-runs a result whose inputs changed, so they made it."""
    import stamp
    m = doc["meta"]
    cell = None if m["name"] in REF else m["name"]
    return stamp.cell_inputs(doc["corner"], doc["key"], m["netlist"], cell, doc["ref_only"])


def lib(corner, out, paths):
    """One Liberty file from the results of every cell of a corner."""
    import results, liberty
    cells, omitted = [], []
    for p in paths:
        cell = results.load(p)
        if cell.get("errors"):
            omitted.append((cell["meta"]["name"], stamp_of(cell), cell["errors"][0]))
            print("char lib %s: %s not characterised here: %s" % (corner, cell["key"], cell["errors"][0]),
                  file=sys.stderr)
            continue
        t = results.tables(cell)
        bad = results.missing(t)
        if bad:
            print("char lib: %s: no value for %s" % (cell["key"], ", ".join(bad[:8])), file=sys.stderr)
            return 1
        name = cell["meta"]["name"]
        cell["meta"]["inputs"] = stamp_of(cell)
        cells.append((name, cell["meta"], t, liberty.lef_area(name, KIT_LEF if name in REF else None)))
    cells.sort(key=lambda c: c[0])
    liberty.write(corner, cells, out, os.path.splitext(os.path.basename(out))[0], sorted(omitted))
    return 0


def main(a):
    if len(a) >= 4 and a[0] == "run":
        return run(a[1], a[2], a[3], "--ref-only" in a[4:])
    if len(a) >= 4 and a[0] == "lib":
        return lib(a[1], a[2], a[3:])
    sys.exit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
