#!/usr/bin/env python3
"""Write one ngspice deck that exercises many simple gates at one corner.

Thin glue: it turns the state tables below into PWL sources, .measure lines
and echo lines; ngspice does the work, checks/gates_eval.py judges.

usage: gates_deck.py MODE CORNER VDD OUTDIR NETLIST:CELL [NETLIST:CELL ...]

MODE func : every cell in one transient.  Inputs step through the cell's
            state table (STATES below), each state held TSTATE; at the end
            of each state the output voltage is measured, and 50%-50% delays
            on the listed edges.  Then, for every state, a DC operating point
            with the inputs held (alter + op) gives the static VPWR current:
            a transient tail still settles internal series nodes slowly.
            Each cell has its own VPWR source.
MODE float: isolation cells only, one DC sweep.  SLEEP = VPWR, A is tied
            only through RFLOAT to a source swept 0..AMAX; X and I(VPWR)
            at every point.  Two reference copies per cell (A = 0 and
            A = VPWR, SLEEP = VPWR) give the rail-state leakage.

Writes OUTDIR/deck.sp; ngspice writes OUTDIR/results.txt (func: lines
"cell key value") or OUTDIR/sweep.txt (float: wrdata columns), and
OUTDIR/meta.txt describes the states and columns for the evaluator.
"""
import os, re, sys

# the kit's shared simulator options (gmin): char/ngspice_options.spice
OPTIONS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'char', 'ngspice_options.spice')
# the kit's model library: only our devices, cut from the PDK's combined library
# at build time (mk/models.mk, char/slimlib.py; equal to it bit for bit)
MODELS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'build', 'models', 'sky130_slim.lib.spice')

TSTATE = 4e-6        # state length (250 kHz, the flop's test clock): > 2x the slowest delay (ss, isolo_4 1.7 us)
TEDGE = 10e-9        # input ramp 0-100 %
TSTEP = 10e-9        # max time step: delays within 0.5 % of a 2 ns step
CLOAD = 4e-15        # output load per unit of drive
AMAX = 1.8           # A may swing to the 1.8 V domain's level
RFLOAT = 1e9         # "A floats": 1 Gohm to the swept source
DCSTEP = 0.02

# Input states per family: values are VDD multiples, except 'H' = AMAX.
# Edges (from state k-1 to k) at which a delay is measured: (k, input, name)
STATES = {
    "inv": {"inputs": ["A"], "seq": [[0], [1], [0], [1], [0]],
            "edges": [(1, "A", "A_rise"), (2, "A", "A_fall")]},
    "iso": {"inputs": ["A", "SLEEP"],
            "seq": [[0, 0], [1, 0], [0, 0], [1, 0], [1, 1], [1, 0], [0, 0], [0, 1], [0, 0],
                    ["H", 0], ["H", 1], [0, 1]],
            "edges": [(1, "A", "A_rise"), (2, "A", "A_fall"),
                      (4, "SLEEP", "S_rise_A1"), (5, "SLEEP", "S_fall_A1"),
                      (7, "SLEEP", "S_rise_A0"), (8, "SLEEP", "S_fall_A0")]},
}

def family(cell):
    return "iso" if re.match(r"yafl__iso(lo|hi)_", cell) else "inv"

def drive(cell):
    return int(cell.rsplit("_", 1)[1])

def outpin(cell):
    return "Y" if cell.startswith("yafl__clkinv_") else "X"

def ports_of(netlist, subckt):
    text = open(netlist).read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(subckt), text, re.M | re.I)
    if not m:
        sys.exit("gates_deck: subckt %s not found in %s" % (subckt, netlist))
    return [p for p in m.group(1).split() if "=" not in p]

def inst(k, cell, netlist, conn):
    ports = ports_of(netlist, cell)
    try:
        nodes = [conn[p.upper()] for p in ports]
    except KeyError as e:
        sys.exit("gates_deck: %s has unexpected port %s" % (cell, e))
    return "X%s %s %s" % (k, " ".join(nodes), cell)

def level(v, vdd):
    return AMAX if v == "H" else v * vdd

def pwl(vals, vdd):
    pts = ["0 %g" % level(vals[0], vdd)]
    for s in range(1, len(vals)):
        t = s * TSTATE
        pts += ["%g %g" % (t, level(vals[s - 1], vdd)), "%g %g" % (t + TEDGE, level(vals[s], vdd))]
    return "pwl(%s)" % " ".join(pts)

def head(corner, title, vdd):
    # reference off devices (one finger each) for the evaluator's leakage bound
    return f"""* {title}
.lib {MODELS} {corner}
.include {OPTIONS}
.option num_threads=1
.temp 25
Vrefn rn 0 {vdd:g}
Xrefn rn 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Vrefv rv 0 {vdd:g}
Vrefp rp 0 0
Xrefp rp rv rv rv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
"""

def func_deck(corner, vdd, out, cells):
    inc, body, ctl, meta = [], [], [], []
    res = os.path.join(out, "results.txt")
    half = vdd / 2.0
    for k, (netlist, cell) in enumerate(cells):
        inc.append(".include %s" % os.path.abspath(netlist))
        f = STATES[family(cell)]
        o = outpin(cell)
        conn = {"VPWR": "vp%d" % k, "VPB": "vp%d" % k, "VGND": "0", "VNB": "0", o: "o%d" % k}
        body.append("Vp%d vp%d 0 %g" % (k, k, vdd))
        for j, name in enumerate(f["inputs"]):
            conn[name] = "%s%d" % (name.lower(), k)
            body.append("V%s%d %s%d 0 dc 0 %s" % (name.lower(), k, name.lower(), k,
                                                  pwl([s[j] for s in f["seq"]], vdd)))
        body.append(inst(k, cell, netlist, conn))
        body.append("C%d o%d 0 %g" % (k, k, CLOAD * drive(cell)))
        meta.append("cell %s %s %s %s" % (cell, family(cell), o, " ".join(f["inputs"])))
        for s in range(len(f["seq"])):
            t1 = (s + 1) * TSTATE
            ctl.append("meas tran v%d_%d find v(o%d) at=%g" % (k, s, k, t1 - TSTATE * 0.01))
            ctl.append("echo %s v%d $&v%d_%d >> %s" % (cell, s, k, s, res))
        for (s, name, tag) in f["edges"]:
            t0 = s * TSTATE
            ctl.append("meas tran d%d_%s trig v(%s%d) val=%g td=%g cross=1 targ v(o%d) val=%g td=%g cross=1"
                       % (k, tag, name.lower(), k, half, t0 - TEDGE, k, half, t0 - TEDGE))
            ctl.append("echo %s d_%s $&d%d_%s >> %s" % (cell, tag, k, tag, res))
    # static currents: one operating point per state, all cells at once
    nstate = max(len(f["seq"]) for f in STATES.values())
    for s in range(nstate):
        for k, (netlist, cell) in enumerate(cells):
            f = STATES[family(cell)]
            st = f["seq"][min(s, len(f["seq"]) - 1)]
            for j, name in enumerate(f["inputs"]):
                ctl.append("alter @v%s%d[dc] = %g" % (name.lower(), k, level(st[j], vdd)))
        ctl.append("op")
        for k, (netlist, cell) in enumerate(cells):
            if s < len(STATES[family(cell)]["seq"]):
                ctl.append("let i%d_%d = vp%d#branch" % (k, s, k))
                ctl.append("echo %s i%d $&i%d_%d >> %s" % (cell, s, k, s, res))
        if s == 0:
            ctl.append("let ioffn = vrefn#branch")
            ctl.append("let ioffp = vrefp#branch")
            ctl.append("echo REF ioffn $&ioffn >> %s" % res)
            ctl.append("echo REF ioffp $&ioffp >> %s" % res)
    for fam, f in STATES.items():
        meta.append("states %s %s" % (fam, " ".join(",".join(str(v) for v in s) for s in f["seq"])))
        meta.append("edges %s %s" % (fam, " ".join("%s:%d" % (tag, k) for k, _, tag in f["edges"])))
    tstop = nstate * TSTATE
    deck = head(corner, "gates function bench at %s, VDD=%g" % (corner, vdd), vdd)
    deck += "\n".join(inc + body) + "\n"
    deck += ".control\nset noaskquit\n"
    deck += "tran %g %g\n" % (TSTEP, tstop)
    deck += "echo \"\" > %s\n" % res
    deck += "\n".join(ctl) + "\n.endc\n.end\n"
    return deck, meta

def float_deck(corner, vdd, out, cells):
    inc, body, vecs, meta = [], ["Vsw sw 0 0"], [], []
    for k, (netlist, cell) in enumerate(cells):
        if family(cell) != "iso":
            sys.exit("gates_deck: float mode is for isolation cells, not %s" % cell)
        inc.append(".include %s" % os.path.abspath(netlist))
        for tag, a in (("f", "a%d" % k), ("r0", "0"), ("r1", "vp%s_r1" % k)):
            sup = "vp%d_%s" % (k, tag)
            body.append("Vp%d_%s %s 0 %g" % (k, tag, sup, vdd))
            if tag == "f":
                body.append("Ra%d sw a%d %g" % (k, k, RFLOAT))
            if tag == "r1":
                a = sup
            conn = {"VPWR": sup, "VPB": sup, "VGND": "0", "VNB": "0",
                    "A": a, "SLEEP": sup, "X": "x%d_%s" % (k, tag)}
            body.append(inst("%d_%s" % (k, tag), cell, netlist, conn))
            vecs += ["v(x%d_%s)" % (k, tag), "i(vp%d_%s)" % (k, tag)]
        vecs.append("v(a%d)" % k)
        meta.append("cell %s %d" % (cell, k))
    vecs += ["i(vrefn)", "i(vrefp)"]
    meta.append("columns sw " + " ".join(vecs))
    deck = head(corner, "isolation float bench at %s, VDD=%g" % (corner, vdd), vdd)
    deck += "\n".join(inc + body) + "\n"
    deck += ".control\nset noaskquit\nset wr_singlescale\nset wr_vecnames\n"
    deck += "option numdgt=7\n"
    deck += "dc Vsw 0 %g %g\n" % (AMAX, DCSTEP)
    deck += "wrdata %s %s\n" % (os.path.join(out, "sweep.txt"), " ".join(vecs))
    deck += ".endc\n.end\n"
    return deck, meta

def main(a):
    if len(a) < 5:
        sys.exit(__doc__)
    mode, corner, vdd, out = a[0], a[1], float(a[2]), os.path.abspath(a[3])
    cells = []
    for spec in a[4:]:
        netlist, _, cell = spec.rpartition(":")
        if not netlist or not os.path.isfile(netlist):
            sys.exit("gates_deck: no netlist for %s" % spec)
        cells.append((netlist, cell))
    os.makedirs(out, exist_ok=True)
    if mode == "func":
        deck, meta = func_deck(corner, vdd, out, cells)
    elif mode == "float":
        deck, meta = float_deck(corner, vdd, out, cells)
    else:
        sys.exit("gates_deck: unknown mode %s" % mode)
    meta = ["mode %s" % mode, "corner %s" % corner, "vdd %g" % vdd, "tstate %g" % TSTATE,
            "cload_per_drive %g" % CLOAD, "tedge %g" % TEDGE, "amax %g" % AMAX,
            "rfloat %g" % RFLOAT] + meta
    with open(os.path.join(out, "deck.sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(out, "meta.txt"), "w") as f:
        f.write("\n".join(meta) + "\n")

if __name__ == "__main__":
    main(sys.argv[1:])
