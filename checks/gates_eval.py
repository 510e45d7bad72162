#!/usr/bin/env python3
"""Judge a gates_deck.py run; print a report; exit 0 pass, 1 fail, 2 bad input.

usage: gates_eval.py OUTDIR [--balance LO HI] [--cdl-dir DIR]

func : every state's output must be a full level (< 0.1 VDD or > 0.9 VDD)
       and equal the cell's Verilog model (Icarus, with and without
       USE_POWER_PINS; 'H' = A at 1.8 V counts as 1); every edge where the
       model output changes must have a delay; the static VPWR current of
       every state must stay below the leakage bound (below).
       --balance LO HI: for the clock cells (clkinv, clkbuf) tplh/tphl at
       the A edges must lie in [LO, HI].
float: X must hold the clamp level (isolo < 0.1 VDD, isohi > 0.9 VDD) at
       every point of the A sweep, and I(VPWR) must stay below the bound.

Leakage bound, derived: in a static CMOS gate every path from VPWR to VGND
passes through at least one device that is off, and an off device carries
at most its Ioff at |Vds| = VDD.  So I_static <= sum over the cell's devices
of Ioff, with Ioff of one nfet_01v8_lvt 0.42/0.15 and one pfet_01v8
0.84/0.15 finger measured in the same ngspice run (reference devices in
the deck) and the device counts read from the hand CDL.  A crowbar path
(two devices on) breaks this bound by orders of magnitude.
"""
import os, re, subprocess, sys, tempfile

def die(msg, code=2):
    print("gates_eval: " + msg)
    sys.exit(code)

def read_meta(out):
    meta = {"cells": [], "states": {}}
    for line in open(os.path.join(out, "meta.txt")):
        w = line.split()
        if not w:
            continue
        if w[0] == "cell":
            meta["cells"].append(w[1:])
        elif w[0] == "states":
            meta["states"][w[1]] = [s.split(",") for s in w[2:]]
        elif w[0] == "edges":
            meta.setdefault("edges", {})[w[1]] = {e.split(":")[0]: int(e.split(":")[1]) for e in w[2:]}
        elif w[0] == "columns":
            meta["columns"] = w[1:]
        else:
            meta[w[0]] = w[1]
    return meta

def num(s):
    try:
        return float(s)
    except ValueError:
        return None

def device_counts(cdl):
    n = p = 0
    for line in open(cdl):
        if re.match(r"^\s*X", line, re.I):
            if "nfet" in line:
                n += 1
            elif "pfet" in line:
                p += 1
    if n + p == 0:
        die("no devices in %s" % cdl)
    return n, p

def model_outputs(cell, vfile, inputs, seq):
    """Output of the Verilog model for each state (list of '0'/'1'/'x')."""
    outs = []
    with tempfile.TemporaryDirectory(dir=os.environ.get("GATES_TMP")) as tmp:
        tb = os.path.join(tmp, "tb.v")
        lines = ["`timescale 1ns/1ps", "module tb;"]
        lines += ["  reg %s;" % i for i in inputs] + ["  wire o;"]
        pins = "".join(", .%s(%s)" % (i, i) for i in inputs)
        o = "Y" if cell.startswith("yafl__clkinv_") else "X"
        lines.append("`ifdef USE_POWER_PINS")
        lines.append("  %s dut (.%s(o)%s, .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0));" % (cell, o, pins))
        lines.append("`else")
        lines.append("  %s dut (.%s(o)%s);" % (cell, o, pins))
        lines.append("`endif")
        lines.append("  initial begin")
        for s, st in enumerate(seq):
            for i, v in zip(inputs, st):
                lines.append("    %s = 1'b%s;" % (i, "1" if v in ("1", "H") else "0"))
            lines.append('    #1 $display("%d %%b", o);' % s)
        lines += ["    $finish;", "  end", "endmodule"]
        open(tb, "w").write("\n".join(lines) + "\n")
        res = []
        for flags in ([], ["-DUSE_POWER_PINS"]):
            vvp = os.path.join(tmp, "tb.vvp")
            r = subprocess.run(["iverilog", "-g2012"] + flags + ["-o", vvp, vfile, tb],
                               capture_output=True, text=True)
            if r.returncode:
                die("iverilog %s: %s" % (cell, r.stderr.strip()))
            r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
            got = {}
            for line in r.stdout.splitlines():
                m = re.match(r"^(\d+) ([01xz])$", line)
                if m:
                    got[int(m.group(1))] = m.group(2)
            res.append([got.get(s, "?") for s in range(len(seq))])
        if res[0] != res[1]:
            die("%s: model with/without USE_POWER_PINS differ: %s / %s" % (cell, res[0], res[1]), 1)
        outs = res[0]
    return outs

def fmt_t(v):
    return "-" if v is None else "%.1f" % (v * 1e9)

def fmt_i(v):
    return "-" if v is None else "%.3g" % (v * 1e12)

def refs(vals):
    ioffn, ioffp = vals.get(("REF", "ioffn")), vals.get(("REF", "ioffp"))
    if ioffn is None or ioffp is None:
        die("reference Ioff missing from the ngspice results")
    return abs(ioffn), abs(ioffp)

def func(out, meta, balance, cdldir):
    vdd = float(meta["vdd"])
    vals = {}
    for line in open(os.path.join(out, "results.txt")):
        w = line.split()
        if len(w) >= 2:
            vals[(w[0], w[1])] = num(w[2]) if len(w) > 2 else None
    ioffn, ioffp = refs(vals)
    tstate = float(meta["tstate"])
    print("corner %s, VDD %g V, load %g fF per drive, input edge %g ns, state %g us"
          % (meta["corner"], vdd, float(meta["cload_per_drive"]) * 1e15,
             float(meta["tedge"]) * 1e9, float(meta["tstate"]) * 1e6))
    print("reference Ioff: nfet_01v8_lvt 0.42/0.15 %.3g pA, pfet_01v8 0.84/0.15 %.3g pA"
          % (ioffn * 1e12, ioffp * 1e12))
    bad = []
    print("%-16s %-6s %8s %8s %8s %8s %9s %9s %10s" % ("cell", "states", "tplh_ns", "tphl_ns",
          "ratio", "S->X_ns", "Imax_pA", "bound_pA", "result"))
    for cell, fam, o, *inputs in meta["cells"]:
        seq = meta["states"][fam]
        model = model_outputs(cell, os.path.join(cdldir, cell, cell + ".v"), inputs, seq)
        n, p = device_counts(os.path.join(cdldir, cell, cell + ".cdl"))
        bound = n * ioffn + p * ioffp
        errs = []
        imax = 0.0
        for s in range(len(seq)):
            v, i = vals.get((cell, "v%d" % s)), vals.get((cell, "i%d" % s))
            if v is None or i is None:
                errs.append("state %d not measured" % s)
                continue
            lv = "1" if v > 0.9 * vdd else "0" if v < 0.1 * vdd else "mid"
            if lv != model[s]:
                errs.append("state %d (%s): %s=%.3f V is %s, model %s"
                            % (s, ",".join(seq[s]), o, v, lv, model[s]))
            imax = max(imax, -i)
            if -i > bound:
                errs.append("state %d (%s): I(VPWR)=%.3g pA above the leakage bound %.3g pA"
                            % (s, ",".join(seq[s]), -i * 1e12, bound * 1e12))
        # delays: edges where the model output changes
        d = {}
        for (cl, key), val in vals.items():
            if cl == cell and key.startswith("d_"):
                d[key[2:]] = val
        edges = meta["edges"][fam]
        tr = {}
        for tag, s in edges.items():
            if s >= len(seq) or tag not in d:
                continue
            if model[s] != model[s - 1] and model[s] in "01" and model[s - 1] in "01":
                if d[tag] is None or not 0 < d[tag] < tstate:
                    errs.append("edge %s: no output transition within the state" % tag)
                else:
                    tr[tag] = (d[tag], "rise" if model[s] == "1" else "fall")
        tplh = [t for t, k in (tr.get("A_rise", (None, "")), tr.get("A_fall", (None, ""))) if k == "rise"]
        tphl = [t for t, k in (tr.get("A_rise", (None, "")), tr.get("A_fall", (None, ""))) if k == "fall"]
        tplh = tplh[0] if tplh else None
        tphl = tphl[0] if tphl else None
        ratio = tplh / tphl if tplh and tphl else None
        sx = [t for tag, (t, k) in tr.items() if tag.startswith("S_")]
        if balance and re.match(r"yafl__clk(inv|buf)_", cell):
            lo, hi = balance
            if ratio is None or not (lo <= ratio <= hi):
                errs.append("tplh/tphl = %s outside [%g, %g]"
                            % ("?" if ratio is None else "%.3f" % ratio, lo, hi))
        print("%-16s %-6d %8s %8s %8s %8s %9s %9s %10s" % (
            cell, len(seq), fmt_t(tplh), fmt_t(tphl), "-" if ratio is None else "%.3f" % ratio,
            "/".join(fmt_t(t) for t in sx) or "-", fmt_i(imax), fmt_i(bound),
            "FAIL" if errs else "ok"))
        for e in errs:
            print("    " + e)
        if errs:
            bad.append(cell)
    if bad:
        print("gates_eval: FAIL %s (%s)" % (" ".join(bad), meta["corner"]))
        return 1
    print("gates_eval: PASS %d cells at %s" % (len(meta["cells"]), meta["corner"]))
    return 0

def float_(out, meta, cdldir):
    vdd = float(meta["vdd"])
    cols = meta["columns"]
    rows = []
    path = os.path.join(out, "sweep.txt")
    if not os.path.isfile(path):
        die("no sweep written (%s)" % path)
    for line in open(path):
        w = line.split()
        if not w or num(w[0]) is None:
            continue
        rows.append([float(x) for x in w])
    if not rows or len(rows[0]) != len(cols):
        die("sweep.txt has %d columns, expected %d" % (len(rows[0]) if rows else 0, len(cols)))
    npts = len(rows)
    amax = float(meta["amax"])
    if abs(rows[-1][0] - amax) > 1e-6 or abs(rows[0][0]) > 1e-6:
        die("sweep does not run 0..%g" % amax)
    col = {c: j for j, c in enumerate(cols)}
    ioffn = abs(rows[0][col["i(vrefn)"]])
    ioffp = abs(rows[0][col["i(vrefp)"]])
    print("corner %s, VDD %g V, SLEEP = VPWR, A through %g Ohm to a source swept 0..%g V (%d points)"
          % (meta["corner"], vdd, float(meta["rfloat"]), amax, npts))
    print("reference Ioff: nfet_01v8_lvt 0.42/0.15 %.3g pA, pfet_01v8 0.84/0.15 %.3g pA"
          % (ioffn * 1e12, ioffp * 1e12))
    print("%-16s %8s %8s %9s %9s %9s %9s %10s" % ("cell", "Xmin_V", "Xmax_V", "Ifl_max", "I(A=0)",
          "I(A=VDD)", "bound", "result"))
    bad = []
    for cell, k in meta["cells"]:
        hi = "isohi" in cell
        n, p = device_counts(os.path.join(cdldir, cell, cell + ".cdl"))
        bound = n * ioffn + p * ioffp
        x = [r[col["v(x%s_f)" % k]] for r in rows]
        i = [-r[col["i(vp%s_f)" % k]] for r in rows]
        a = [r[col["v(a%s)" % k]] for r in rows]
        i0 = -rows[0][col["i(vp%s_r0)" % k]]
        i1 = -rows[0][col["i(vp%s_r1)" % k]]
        errs = []
        for j in range(npts):
            ok = x[j] > 0.9 * vdd if hi else x[j] < 0.1 * vdd
            if not ok:
                errs.append("A=%.3f V: X=%.4f V lost the clamp" % (a[j], x[j]))
                break
        imax = max(abs(v) for v in i)
        jmax = max(range(npts), key=lambda j: abs(i[j]))
        if imax > bound:
            errs.append("I(VPWR)=%.3g pA at A=%.3f V above the leakage bound %.3g pA"
                        % (imax * 1e12, a[jmax], bound * 1e12))
        if abs(a[-1] - amax) > 0.05:
            errs.append("A reached only %.3f V (gate leakage through the resistor?)" % a[-1])
        print("%-16s %8.4f %8.4f %9s %9s %9s %9s %10s" % (cell, min(x), max(x), fmt_i(imax),
              fmt_i(i0), fmt_i(i1), fmt_i(bound), "FAIL" if errs else "ok"))
        for e in errs:
            print("    " + e)
        if errs:
            bad.append(cell)
    print("(currents in pA: Ifl_max = largest |I(VPWR)| over the sweep; I(A=0), I(A=VDD) = "
          "copies with A tied to a rail, SLEEP = VPWR)")
    if bad:
        print("gates_eval: FAIL %s (%s)" % (" ".join(bad), meta["corner"]))
        return 1
    print("gates_eval: PASS %d cells at %s" % (len(meta["cells"]), meta["corner"]))
    return 0

def main(a):
    if not a:
        die(__doc__)
    out = a[0]
    balance, cdldir = None, "cells"
    rest = a[1:]
    while rest:
        if rest[0] == "--balance" and len(rest) >= 3:
            balance = (float(rest[1]), float(rest[2]))
            rest = rest[3:]
        elif rest[0] == "--cdl-dir" and len(rest) >= 2:
            cdldir = rest[1]
            rest = rest[2:]
        else:
            die("bad arguments %s" % rest)
    if not os.path.isfile(os.path.join(out, "meta.txt")):
        die("no meta.txt in %s" % out)
    meta = read_meta(out)
    if meta["mode"] == "func":
        if not os.path.isfile(os.path.join(out, "results.txt")):
            die("no results.txt in %s (ngspice failed?)" % out)
        sys.exit(func(out, meta, balance, cdldir))
    sys.exit(float_(out, meta, cdldir))

if __name__ == "__main__":
    main(sys.argv[1:])
