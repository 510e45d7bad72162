#!/usr/bin/env python3
"""twin_deck.py -- thin glue for the twin comparison (issue 13): each 0.5 V logic
gate of ours beside its sky130_fd_sc_hd twin, in the same bench.

  twin_deck.py map CELL...                  "cell twin" per pair, "cell - reason" per skip
  twin_deck.py deck CORNER OUTDIR SPEC...   OUTDIR/deck.sp (one ngspice session) and one
                                            circuit file per bench; results go to
                                            OUTDIR/results.txt when ngspice runs deck.sp

SPEC = CELL[=NETLIST]: our R+C netlist (default build/ext/CELL/CELL.pex.spice); the
twin's is the kit's layout extracted in place with our R/C settings
(build/twins/kit/TWIN.pex.spice, mk/twins.mk).

One bench per gate, ours and the kit's alike (fanout of 4 of itself):

    v_in -> driver (the same cell) -> DUT -> 4 copies of the DUT (first input each)

The first input of the CDL's PININFO toggles; every other input sits at the first
sensitizing value of the Verilog truth table (char/cellinfo.py).  The DUT has its
own supply (VPWR and VPB) and its own side-input sources, so that the DC pass can
set every input state of the DUT and read its supply current (leakage).

Window: one ngspice session per corner holds every bench as its own circuit
(`source`), so each bench grows its own window: both phases last H after a ramp on
v_in of 1 ns + H/10^4; H starts at the corner's H0 and is multiplied by 4 until the DUT input
and output are full levels (< 10 % / > 90 % of the supply) at the end of each phase,
up to HMAX (1 s): a gate that never gets there "does not work" (an E line), which is
a result, not a bench failure.  tpd is 50 %-50 % from the DUT input to its output.
Each bench being its own circuit, a re-run of any subset gives the same numbers
(the CI re-run in checks/twin_check.sh relies on it).

The control code below does the measurements and the loop; Python only fills in
names and numbers (house style of char/bench.py).
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "char"))
import cellinfo  # noqa: E402

# the kit's shared simulator options (gmin): char/ngspice_options.spice
OPTIONS = os.path.join(ROOT, "char", "ngspice_options.spice")
# the kit's model library: only our devices and the hd cells', cut from the PDK's
# combined library at build time (mk/models.mk, char/slimlib.py)
MODELS = os.path.join(ROOT, "build", "models", "sky130_slim.lib.spice")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KITMAG = os.path.join(PDK, "sky130A", "libs.ref", "sky130_fd_sc_hd", "mag")
KITNET = os.path.join(ROOT, "build", "twins", "kit")     # mk/twins.mk extracts here

VDD = 0.5                 # island supply at every corner of this comparison
# corner -> (model section, temperature C, first window H0 in s)
# H0: about our gates' tpd there (ours settle in the first or second run; the kit's
# twins, 10-1000x slower, grow from there)
CORNERS = {"tt": ("tt", 25, 100e-9), "ss": ("ss", 25, 400e-9), "ss_n40": ("ss", -40, 10e-6)}
CORNER_ORDER = ["tt", "ss", "ss_n40"]
GROW = 4                  # window factor per unsettled run
HMAX = 1.0                # s: no full level within this window = does not work
# ramp of the ideal source into the driver (the DUT sees the driver's edge): TR + TRH * H.
# TRH: the control code passes times with 6 digits ($&), so a ramp below ~1e-5 H at the
# second edge would vanish (non-increasing PWL points); 1e-4 H is far below the delay of
# any gate that needed that H
TR, TRH = 1e-9, 1e-4
NSTEP = 200               # max time step = H / NSTEP
# DC pass: every input state held DC_HOLD windows H (the window in which the bench's
# edges reached full levels), reached by a ramp of DC_RAMP of the hold, steps of at
# most 1/DC_NSTEP of it; level and supply current over the last fifth of the hold
DC_HOLD, DC_RAMP, DC_NSTEP = 10, 1e-3, 100
FANOUT = 4

# our cell -> the kit's twin: first matching prefix rule; a twin without a layout
# in the kit is skipped (and named in the report)
TWIN_RULES = [
    ("yafl__isolo_", "sky130_fd_sc_hd__lpflow_inputiso0p_"),   # X = A & !SLEEP
    ("yafl__isohi_", "sky130_fd_sc_hd__lpflow_inputiso1p_"),   # X = A | SLEEP
    ("yafl__", "sky130_fd_sc_hd__"),                           # same function and name
]
# not logic gates: flops (reports/corners.md), up-shifters (1.8 V output), tie cells
# (no input; the kit's conb_1 has both outputs)
NOT_GATES = [("yafl__tspc", "flop"), ("yafl__tgl", "flop"), ("yafl__lsup", "up-shifter, 1.8 V output"),
             ("yafl__tie", "tie cell, no input")]


def twin(cell):
    """(kit twin, None) or (None, reason)."""
    for p, why in NOT_GATES:
        if cell.startswith(p):
            return None, "not a logic gate (%s)" % why
    for ours, kit in TWIN_RULES:
        if cell.startswith(ours):
            t = kit + cell[len(ours):]
            if not os.path.isfile(os.path.join(KITMAG, t + ".mag")):
                return None, "no kit twin (%s does not exist)" % t
            return t, None
    return None, "no mapping rule"


def our_netlist(cell):
    return os.path.join(ROOT, "build", "ext", cell, cell + ".pex.spice")


def kit_netlist(t):
    return os.path.join(KITNET, t + ".pex.spice")


CONTROL = """
* ---- @@CELL@@ (@@SIDE@@): @@NAME@@
source @@CIR@@
set h = @@H0@@
set need = 1
set nrun = 0
while $need eq 1
  destroy all
  let h = $h
  let tA = 1e-9
  let tr = @@TR@@ + h * @@TRH@@
  let a2 = tA + tr
  let tB = a2 + h
  let b2 = tB + tr
  let tstop = b2 + h
  let tmax = h / @@NSTEP@@
  alter @v_in[pwl] = [ 0 @@X0@@ $&tA @@X0@@ $&a2 @@X1@@ $&tB @@X1@@ $&b2 @@X0@@ ]
  set tA = "$&tA"
  set tB = "$&tB"
  let te = tstop - tmax / 4
  set te = "$&te"
  tran $&tmax $&tstop 0 $&tmax
  let x = $nrun + 1
  set nrun = "$&x"
  meas tran ya find v(y) at=$tB
  meas tran aa find v(a) at=$tB
  meas tran yb find v(y) at=$te
  meas tran ab find v(a) at=$te
  let ok = (abs(ya - @@Y1@@) lt 0.1 * @@V@@) and (abs(aa - @@A1@@) lt 0.1 * @@V@@) and (abs(yb - @@Y0@@) lt 0.1 * @@V@@) and (abs(ab - @@A0@@) lt 0.1 * @@V@@)
  set ok = "$&ok"
  if $ok eq 1
    let d1 = -1
    let d2 = -1
    meas tran d1 trig v(a) val=@@VH@@ @@EA1@@=1 td=$tA targ v(y) val=@@VH@@ @@EY1@@=1 td=$tA
    meas tran d2 trig v(a) val=@@VH@@ @@EA2@@=1 td=$tB targ v(y) val=@@VH@@ @@EY2@@=1 td=$tB
    echo R @@CELL@@ @@SIDE@@ $h $&@@DRISE@@ $&@@DFALL@@ $nrun >> @@RES@@
    set need = 0
  else
    let x = $h * @@GROW@@
    if x gt @@HMAX@@
      echo E @@CELL@@ @@SIDE@@ $h $&ya $&yb $&aa $&ab $nrun >> @@RES@@
      set need = 0
    else
      set h = "$&x"
    end
  end
end
* DC: every input state of the DUT (first input through the driver), its supply current
@@DC@@
"""


def bench(info, side, subckt, netlist, corner, cir, res):
    """Write circuit file CIR for one bench; return its control code."""
    model, temp, h0 = CORNERS[corner]
    cell = info["name"]
    ins, out = info["ins"], info["out"]
    first, side_pins = ins[0], ins[1:]
    tt = {tuple(int(b) for b in k): v for k, v in info["truth"].items()}
    sens = cellinfo.sensitizing(ins, tt, first)[0]          # first input at 0 in it
    f = lambda x: tt[(x,) + tuple(sens[1:])]                 # output of a stage vs its first input
    ports = cellinfo.subckt_ports(netlist, subckt)
    missing = [p for p in ins + [out] if p not in ports]
    if missing:
        raise cellinfo.CellError("%s: pins %s not in %s" % (subckt, missing, netlist))

    def inst(name, first_node, side_nodes, out_node, vdd):
        conn = []
        for p in ports:
            if p in ("VGND", "VNB"):
                conn.append("0")
            elif p in ("VPWR", "VPB"):
                conn.append(vdd)
            elif p == first:
                conn.append(first_node)
            elif p in side_pins:
                conn.append(side_nodes[p])
            elif p == out:
                conn.append(out_node)
            else:
                raise cellinfo.CellError("%s: port %s is neither supply, input nor output" % (subckt, p))
        return "x%s %s %s" % (name, " ".join(conn), subckt)

    s_nodes = {p: "s_" + p.lower() for p in side_pins}       # driver and loads
    d_nodes = {p: "d_" + p.lower() for p in side_pins}       # the DUT
    L = ["* twin bench: %s (%s) at %s, %g V, fanout %d of itself" % (subckt, side, corner, VDD, FANOUT),
         ".lib %s %s" % (MODELS, model),
         ".include %s" % OPTIONS,
         ".include %s" % os.path.abspath(netlist),
         ".option num_threads=1",
         ".temp %g" % temp,
         "v_vdd vdd 0 %g" % VDD,
         "v_dut vdut 0 %g" % VDD,
         "v_in in 0 dc 0 pwl(0 0 1 0)"]
    for j, p in enumerate(side_pins):
        v = VDD * sens[1 + j]
        L.append("v_s_%s %s 0 %g" % (p.lower(), s_nodes[p], v))
        L.append("v_d_%s %s 0 dc %g pwl(0 %g 1 %g)" % (p.lower(), d_nodes[p], v, v, v))
    L.append(inst("drv", "in", s_nodes, "a", "vdd"))
    L.append(inst("dut", "a", d_nodes, "y", "vdut"))
    for k in range(FANOUT):
        L.append(inst("ld%d" % k, "y", s_nodes, "l%d" % k, "vdd"))
    L.append(".end")
    with open(cir, "w") as fh:
        fh.write("\n".join(L) + "\n")

    # edge 1: v_in 0 -> 1; the DUT input goes f(0) -> f(1), its output follows
    a0, a1 = f(0), f(1)
    y0, y1 = tt[(a0,) + tuple(sens[1:])], tt[(a1,) + tuple(sens[1:])]
    if a0 == a1 or y0 == y1:
        raise cellinfo.CellError("%s: first input does not toggle the output" % cell)
    e = lambda lo, hi: "rise" if hi > lo else "fall"
    # DC: state k of the DUT inputs (bit j = input j; the driver input that gives A),
    # each held DC_HOLD windows in one transient; the level and the DUT's supply
    # current at the end of the hold.  Not `op` per state: at ss -40 C ngspice's
    # operating point did not converge on a22oi_1 and o22ai_1 (gmin and source
    # stepping failed) and its fallback left outputs at 0.1-0.38 V, while a held
    # state settles to the full level (the char static bench holds states the same way).
    n = 2 ** len(ins)
    states = [[(k >> j) & 1 for j in range(len(ins))] for k in range(n)]
    lvl = {"in": [0 if f(0) == b[0] else 1 for b in states]}
    for j, p in enumerate(side_pins):
        lvl["d_" + p.lower()] = [b[1 + j] for b in states]
    dc = ["destroy all", "let hd = $h * %g" % DC_HOLD, "let rr = hd * %g" % DC_RAMP,
          "let tmax = hd / %d" % DC_NSTEP]
    for k in range(n + 1):
        dc += ["let x = %d * hd" % k, 'set s%d = "$&x"' % k,
               "let x = %d * hd + rr" % k, 'set e%d = "$&x"' % k,
               "let x = %d * hd - hd / 5" % k, 'set a%d = "$&x"' % k,
               "let x = %d * hd - rr" % k, 'set b%d = "$&x"' % k]
    for src, v in lvl.items():
        pts = ["0 %g" % (VDD * v[0])] + ["$s%d %g $e%d %g" % (k, VDD * v[k - 1], k, VDD * v[k])
                                         for k in range(1, n)]
        dc.append("alter @v_%s[pwl] = [ %s ]" % (src, " ".join(pts)))
    dc.append("tran $&tmax $s%d 0 $&tmax" % n)
    for k in range(n):
        dc += ["meas tran il%d avg i(v_dut) from=$a%d to=$b%d" % (k, k + 1, k + 1),
               "meas tran vy%d find v(y) at=$b%d" % (k, k + 1),
               "let il = -il%d" % k,
               "echo L %s %s %d $&il $&vy%d >> %s" % (cell, side, k, k, res)]
    return fill(CONTROL, CELL=cell, SIDE=side, NAME=subckt, CIR=os.path.abspath(cir), H0=h0, TR=TR, TRH=TRH,
                NSTEP=NSTEP, X0=0, X1=VDD, V=VDD, VH=VDD / 2, A0=a0 * VDD, A1=a1 * VDD,
                Y0=y0 * VDD, Y1=y1 * VDD, EA1=e(a0, a1), EY1=e(y0, y1), EA2=e(a1, a0), EY2=e(y1, y0),
                DRISE="d1" if y1 > y0 else "d2", DFALL="d2" if y1 > y0 else "d1",
                GROW=GROW, HMAX=HMAX, RES=res, DC="\n".join(dc))


def fill(text, **kv):
    for k, v in kv.items():
        text = text.replace("@@%s@@" % k, "%.6g" % v if isinstance(v, float) else str(v))
    if "@@" in text:
        raise KeyError("unfilled field in control code")
    return text


def deck(corner, outdir, specs):
    if corner not in CORNERS:
        sys.exit("twin_deck: unknown corner %s (%s)" % (corner, " ".join(CORNERS)))
    os.makedirs(outdir, exist_ok=True)
    res = os.path.join(os.path.abspath(outdir), "results.txt")
    model, temp, _ = CORNERS[corner]
    code = []
    n = 0
    for s in specs:
        cell, _, net = s.partition("=")
        t, why = twin(cell)
        if t is None:
            continue
        info = cellinfo.load(cell)
        if info["family"] not in ("comb", "iso"):
            continue
        for side, sub, nl in (("ours", cell, net or our_netlist(cell)), ("kit", t, kit_netlist(t))):
            if not os.path.isfile(nl):
                sys.exit("twin_deck: %s missing (make twins-ext)" % nl)
            code.append(bench(info, side, sub, nl, corner,
                              os.path.join(outdir, "b%02d_%s.cir" % (n, side)), res))
        n += 1
    L = ["* twin comparison at %s: %g V, %s models, %g C; %d gates and their kit twins"
         % (corner, VDD, model, temp, n),
         "* one session; each bench is its own circuit (source), results in %s" % res,
         ".control",
         "set noaskquit",
         "echo \"C %s %g %s %g\" > %s" % (corner, VDD, model, temp, res)]
    L += code
    L += ["echo E done >> %s" % res, ".endc", ".end"]
    with open(os.path.join(outdir, "deck.sp"), "w") as fh:
        fh.write("\n".join(L) + "\n")


if __name__ == "__main__":
    a = sys.argv[1:]
    if a[:1] == ["map"]:
        for c in a[1:]:
            t, why = twin(c)
            print("%s %s" % (c, t) if t else "%s - %s" % (c, why))
    elif len(a) >= 3 and a[0] == "deck":
        deck(a[1], a[2], a[3:])
    else:
        sys.exit(__doc__)
