"""What a cell is, read from its folder: pins, supplies, function, family.

Nothing is declared per cell.  The CDL's ``*.PININFO`` line gives the pins
and their directions (I/O/P/G); the Verilog model, run under Icarus, gives
the function (a truth table for combinational cells, a capture test for
flops).  The pin names of the kit conventions then give the family:

  flop    inputs CLK and D, output Q, Q follows D at the rising CLK edge;
          with a third input RESET_B (SET_B): an active-low asynchronous
          reset (set), checked as well (ctl, ctl_force, ctl_kind)
  lsupen  up-shifter with enable: power pin VDDL, inputs A and EN
  lsup    up-shifter: power pin VDDL, input A
  iso     isolation clamp: inputs A and SLEEP (SLEEP=1 forces X)
  comb    any other combinational cell (buffers, inverters, ...)

Supplies: a cell with a VDDL pin sits in a 1.8 V row (VPWR = VPB = 1.8 V) and
takes its data input A from VDDL (0.5 V); every other pin is on VPWR.
Every other cell is a 0.5 V island cell.  The isolation clamps are the
mirror case: the entry of a 1.8 V signal into the island, so their data
input (every input but SLEEP) swings to the 1.8 V level (the Liberty's
voltage_map "VPWRH") while the cell and SLEEP stay on VPWR (0.5 V).
"""
import os, re, subprocess, tempfile, itertools

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
V_LOW, V_HIGH = 0.5, 1.8          # island supply, 1.8 V row supply


class CellError(Exception):
    pass


def pininfo(cdl, name):
    """[(pin, dir)] from the '*.PININFO' line of CDL (dir in I O B P G)."""
    pins = []
    for line in open(cdl):
        if line.upper().startswith("*.PININFO"):
            for tok in line.split()[1:]:
                p, _, d = tok.partition(":")
                pins.append((p, d.upper()))
    if not pins:
        raise CellError("%s: no *.PININFO line" % cdl)
    return pins


def subckt_ports(netlist, name):
    """Port order of subckt NAME in NETLIST (extracted port order varies)."""
    text = open(netlist).read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(name), text, re.M | re.I)
    if not m:
        raise CellError("subckt %s not found in %s" % (name, netlist))
    return [p for p in m.group(1).split() if "=" not in p]


def _icarus(vfile, module, body, tmp):
    """Run a tiny testbench around MODULE; return its stdout lines."""
    tb = os.path.join(tmp, "tb.v")
    with open(tb, "w") as f:
        f.write("`timescale 1ns/1ps\nmodule tb;\n%s\nendmodule\n" % body)
    exe = os.path.join(tmp, "tb.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", exe, vfile, tb],
                       capture_output=True, text=True)
    if r.returncode:
        raise CellError("iverilog on %s: %s" % (vfile, r.stderr.strip()[:400]))
    r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
    if r.returncode:
        raise CellError("vvp on %s: %s" % (vfile, r.stderr.strip()[:400]))
    return [l.split() for l in r.stdout.splitlines() if l.startswith("T ")]


def truth_table(vfile, module, ins, out):
    """{input tuple: output bit} of a combinational model, every combination."""
    decl = "".join("reg %s;\n" % i for i in ins) + "wire %s;\n" % out
    conn = ", ".join(".%s(%s)" % (p, p) for p in ins + [out])
    steps = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        steps.append(" ".join("%s=%d;" % (i, b) for i, b in zip(ins, bits))
                     + ' #1 $display("T %s %%b", %s);' % ("".join(map(str, bits)), out))
    body = "%s%s u (%s);\ninitial begin\n%s\nend" % (decl, module, conn, "\n".join(steps))
    with tempfile.TemporaryDirectory(dir=_tmpdir()) as tmp:
        rows = _icarus(vfile, module, body, tmp)
    tt = {}
    for _, bits, v in rows:
        if v not in "01":
            raise CellError("%s: output %s is %s for inputs %s" % (module, out, v, bits))
        tt[tuple(int(b) for b in bits)] = int(v)
    if len(tt) != 2 ** len(ins):
        raise CellError("%s: truth table incomplete" % module)
    return tt


def is_posedge_flop(vfile, module):
    """True if Q takes D at a rising CLK edge and holds otherwise."""
    body = """reg CLK=0, D=0; wire Q;
%s u (.CLK(CLK), .D(D), .Q(Q));
initial begin
 #1 CLK=1; #1 CLK=0; #1 $display("T a %%b", Q);
 D=1; #1 $display("T b %%b", Q);
 CLK=1; #1 $display("T c %%b", Q);
 CLK=0; D=0; #1 $display("T d %%b", Q);
 CLK=1; #1 $display("T e %%b", Q);
end""" % module
    with tempfile.TemporaryDirectory(dir=_tmpdir()) as tmp:
        got = "".join(v for _, _, v in _icarus(vfile, module, body, tmp))
    return got == "00110"


# the asynchronous controls a flop may have: pin -> (Q it forces, Liberty ff attribute)
ASYNC = {"RESET_B": (0, "clear"), "SET_B": (1, "preset")}


def is_async_flop(vfile, module, ctl):
    """True if CTL (active low) forces Q to its value at once, whatever CLK and D
    do, holds it across rising CLK edges, and after its release Q takes D at the
    next rising CLK edge (and, with CTL high, Q takes D at a rising edge)."""
    f = ASYNC[ctl][0]
    body = """reg CLK=0, D=%d, C=1; wire Q;
%s u (.CLK(CLK), .D(D), .%s(C), .Q(Q));
initial begin
 #1 CLK=1; #1 CLK=0; #1 $display("T a %%b", Q);
 C=0; #1 $display("T b %%b", Q);
 CLK=1; #1 $display("T c %%b", Q);
 CLK=0; #1 C=1; #1 $display("T d %%b", Q);
 CLK=1; #1 $display("T e %%b", Q);
 CLK=0; D=%d; #1 $display("T f %%b", Q);
 CLK=1; #1 $display("T g %%b", Q);
 C=0; #1 $display("T h %%b", Q);
 C=1; #1 $display("T i %%b", Q);
end""" % (1 - f, module, ctl, f)
    with tempfile.TemporaryDirectory(dir=_tmpdir()) as tmp:
        got = "".join(v for _, _, v in _icarus(vfile, module, body, tmp))
    u, f = str(1 - f), str(f)
    return got == u + f + f + f + u + u + f + f + f


def _tmpdir():
    d = os.path.join(ROOT, "build", "tmp")
    os.makedirs(d, exist_ok=True)
    return d


def sop(ins, tt):
    """A small sum-of-products for the truth table (Liberty syntax)."""
    ones = [k for k, v in tt.items() if v]
    if not ones:
        return "0"
    if len(ones) == len(tt):
        return "1"
    n = len(ins)
    # Quine-McCluskey: implicants as tuples of 0/1/None
    terms = {tuple(k) for k in ones}
    primes = set()
    while terms:
        merged, used = set(), set()
        for a, b in itertools.combinations(sorted(terms, key=str), 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and None not in (a[diff[0]], b[diff[0]]):
                m = list(a); m[diff[0]] = None
                merged.add(tuple(m)); used |= {a, b}
        primes |= terms - used
        terms = merged
    cover = lambda p, k: all(p[i] is None or p[i] == k[i] for i in range(n))
    chosen, left = [], set(ones)
    # ties in order of the implicant's text: set order follows hash(None), which
    # changes from run to run (the function string must be reproducible)
    for p in sorted(primes, key=lambda p: (-sum(x is None for x in p), str(p))):
        if any(cover(p, k) for k in left):
            chosen.append(p); left -= {k for k in left if cover(p, k)}
    lit = lambda p: "&".join((ins[i] if p[i] else "!" + ins[i]) for i in range(n) if p[i] is not None)
    parts = [lit(p) for p in chosen]
    return "(" + " | ".join(parts) + ")" if len(parts) > 1 else "(" + parts[0] + ")"


def unateness(ins, tt, pin):
    """positive_unate / negative_unate / non_unate of the output in PIN."""
    i = ins.index(pin)
    up = down = False
    for k, v in tt.items():
        if k[i] == 0:
            k1 = k[:i] + (1,) + k[i + 1:]
            up |= tt[k1] > v
            down |= tt[k1] < v
    return "non_unate" if up and down else "positive_unate" if up else "negative_unate" if down else None


def sensitizing(ins, tt, pin):
    """Assignments of the other inputs under which PIN changes the output
    (pin itself set to 0 in the returned tuples)."""
    i = ins.index(pin)
    return [k for k in sorted(tt) if k[i] == 0 and tt[k] != tt[k[:i] + (1,) + k[i + 1:]]]


def load(cell, netlist=None, cells_dir=None):
    """Everything the characteriser needs to know about CELL, as a dict."""
    cdir = os.path.join(cells_dir or os.path.join(ROOT, "cells"), cell)
    cdl, vfile = os.path.join(cdir, cell + ".cdl"), os.path.join(cdir, cell + ".v")
    pins = pininfo(cdl, cell)
    ins = [p for p, d in pins if d == "I"]
    outs = [p for p, d in pins if d == "O"]
    power = [p for p, d in pins if d == "P"]
    ground = [p for p, d in pins if d == "G"]
    if len(outs) != 1:
        raise CellError("%s: one output pin expected, PININFO has %s" % (cell, outs))
    out = outs[0]
    info = dict(name=cell, ins=ins, out=out, power=power, ground=ground,
                cdl=cdl, verilog=vfile, netlist=netlist or cdl)
    shifter = "VDDL" in power
    supply = {p: (V_HIGH if shifter and p != "VDDL" else V_LOW) for p in power}
    supply.update({g: 0.0 for g in ground})
    info["supply"] = supply
    # the rail each signal pin swings to, and its power pin
    rel = {p: ("VDDL" if shifter and p == "A" else "VPWR") for p in ins + [out]}
    info["related_power"] = rel
    info["swing"] = {p: supply[r] for p, r in rel.items()}
    if set(ins) == {"CLK", "D"} and out == "Q" and is_posedge_flop(vfile, cell):
        info.update(family="flop", function="IQ", clock="CLK", data="D")
        return info
    ctl = [p for p in ins if p in ASYNC]
    if len(ctl) == 1 and set(ins) == {"CLK", "D", ctl[0]} and out == "Q" and \
            is_async_flop(vfile, cell, ctl[0]):
        force, kind = ASYNC[ctl[0]]
        info.update(family="flop", function="IQ", clock="CLK", data="D",
                    ctl=ctl[0], ctl_force=force, ctl_kind=kind)
        return info
    if "CLK" in ins:
        raise CellError("%s: sequential cell of a kind the characteriser does not know" % cell)
    tt = truth_table(vfile, cell, ins, out)
    info["truth"] = {"".join(map(str, k)): v for k, v in tt.items()}
    info["function"] = sop(ins, tt)
    info["arcs"] = {}
    for p in ins:
        u = unateness(ins, tt, p)
        if u is None:
            raise CellError("%s: output does not depend on input %s" % (cell, p))
        info["arcs"][p] = dict(unate=u, when=sensitizing(ins, tt, p)[0])
    if shifter:
        info["family"] = "lsupen" if "EN" in ins else "lsup"
    elif "SLEEP" in ins:
        info["family"] = "iso"
        # the documented entry of a 1.8 V signal into the island (README, "Use YAFL
        # in your design"): the data input is driven by 1.8 V kit logic, so it
        # swings to the 1.8 V level (V_HIGH; at_corner moves it to the corner's
        # vhv, the voltage_map "VPWRH" of that corner's Liberty) and, being a
        # 1.8 V pin, takes the 1.8 V slews (plan.slews).  Its related power pin
        # stays VPWR (the cell has no 1.8 V pin); the level is named apart.
        for p in ins:
            if p != "SLEEP":
                info["swing"][p] = V_HIGH
        info["input_signal_level"] = {p: "VPWRH" for p in ins if p != "SLEEP"}
    else:
        info["family"] = "comb"
    return info


def at_corner(info, vdd, vhv):
    """INFO with its supplies and pin swings moved to a corner's voltages:
    the island supply (0.5 V nominal) to VDD, the 1.8 V row to VHV."""
    to = lambda v: vdd if v == V_LOW else vhv if v == V_HIGH else v
    info["supply"] = {p: to(v) for p, v in info["supply"].items()}
    info["swing"] = {p: to(v) for p, v in info["swing"].items()}
    return info


def drive(cell):
    """Drive strength from the name suffix (_1, _2, _4 ...), 1 if none."""
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m else 1
