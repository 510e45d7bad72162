"""Write the ngspice session of one corner: every cell's circuit and its
control code, cut from the bench templates in char/benches/*.ctl.

Thin glue: the measurements, search loops and arithmetic on results are
ngspice control code in the templates; this file only fills fields
(@@KEY@@) with the plan's numbers and names and strings sections together.
"""
import os, re
import plan
from cellinfo import subckt_ports

# the kit's shared simulator options (gmin): char/ngspice_options.spice
OPTIONS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'char', 'ngspice_options.spice')
# the kit's model library: only our devices, cut from the PDK's combined library
# at build time (mk/models.mk, char/slimlib.py; equal to it bit for bit)
MODELS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'build', 'models', 'sky130_slim.lib.spice')

HERE = os.path.dirname(os.path.abspath(__file__))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")


def sections(name):
    """{section: text} of char/benches/NAME.ctl."""
    out, cur = {}, None
    for line in open(os.path.join(HERE, "benches", name + ".ctl")):
        m = re.match(r"\*@@ section (\w+)", line)
        if m:
            cur = m.group(1); out[cur] = ""
        elif cur:
            out[cur] += line
    return out


def fill(text, **kv):
    def rep(m):
        k = m.group(1)
        if k not in kv:
            raise KeyError("bench field @@%s@@ not filled" % k)
        v = kv[k]
        return "%.6g" % v if isinstance(v, float) else str(v)
    return re.sub(r"@@(\w+)@@", rep, text)



# each attempt of one transient: tmax as a fraction of the first (all finer) and the
# first step tstep as a fraction of that tmax (it moves every later step)
TRAN_TRIES = [(1, 1), (1 / 4.0, 1), (1 / 8.0, 1e-3)]


def tran(tmax, tstop, cell):
    """A transient from tmax and tstop (nutmeg expressions).  One that ngspice
    aborts ("timestep too small") is run again at the finer steps of TRAN_TRIES
    (never a looser tolerance); one that aborts at every attempt is an error of
    the cell at this corner (E), never a silent result: its measurements would
    otherwise read the previous run's values.  (The aborts seen, TGL24 at ff 125 C,
    came from negative extracted capacitors: fold_negative_caps.)"""
    o = ["let x = %s" % tmax, 'set tmax0 = "$&x"', "let x = %s" % tstop, 'set tstopv = "$&x"',
         "set aborted = 1"]
    for f, g in TRAN_TRIES:
        o += ["if $aborted eq 1",
              "  let x = $tmax0 * %.6g" % f, '  set tmaxv = "$&x"',
              "  let x = $tmax0 * %.6g" % (f * g), '  set tstepv = "$&x"',
              "  tran $tstepv $tstopv 0 $tmaxv",
              "  let x = time[length(time) - 1] lt 0.999999 * $tstopv", '  set aborted = "$&x"',
              "end"]
    return "\n".join(o + ["if $aborted eq 1",
                          "  echo E %s transient aborted at every step tried (tmax from $tmax0 s, stop $tstopv s)" % cell,
                          "end"])


def node(pin):
    return "n_" + pin.lower()


def base_net(name):
    """The net a sub-node of extresist belongs to (CLK.t2, CLK.n0 -> CLK)."""
    return re.sub(r"\.[nt]\d+$", "", name)


def fold_negative_caps(src, dst):
    """Write SRC's R+C netlist to DST with every negative capacitor folded into
    a positive one of the same net to the same other node.  Magic's extresist
    spreads a net's capacitance over its sub-nodes and can give one a negative
    share (TGL24: -0.15 fF on a drain node beside +0.316 fF on its sibling,
    258 ohm apart): such a node has a net capacitance near or below zero, an
    unstable RC pole, and ngspice's step control aborts or crawls at ff 125 C.
    Folding keeps the net's total capacitance to every neighbour and moves
    0.15 fF across 258 ohm (0.04 ps).  A negative capacitor with no partner
    to fold into is kept.  Returns the number folded."""
    lines = open(src).read().splitlines()
    caps = [(k, l.split()) for k, l in enumerate(lines) if re.match(r"C\S*\s", l)]
    val = lambda w: float(w[3].rstrip("fF")) if w[3].endswith(("f", "F")) else float(w[3]) * 1e15
    folded = 0
    for k, w in caps:
        if val(w) >= 0 or lines[k] is None:
            continue
        for a, b in ((w[1], w[2]), (w[2], w[1])):        # a: the sub-node, b: its partner
            sib = [(kk, ww) for kk, ww in caps if kk != k and lines[kk] is not None and val(ww) > 0
                   and {ww[1], ww[2]} - {b} and b in (ww[1], ww[2])
                   and base_net(ww[2] if ww[1] == b else ww[1]) == base_net(a)]
            if sib:
                kk, ww = max(sib, key=lambda x: (val(x[1]), x[0]))
                ww[3] = "%.6gf" % (val(ww) + val(w))
                lines[kk] = " ".join(ww)
                lines[k] = None
                folded += 1
                break
    with open(dst, "w") as f:
        f.write("\n".join(l for l in lines if l is not None) + "\n")
    return folded


def netlist(info, corner, path):
    """The cell's circuit: DUT with one PWL source per input, a load, supplies."""
    c = plan.CORNERS[corner]
    name = info["name"]
    ports = subckt_ports(info["netlist"], info.get("subckt", name))
    sup = {}            # supply node -> volts
    conn = []
    for p in ports:
        P = p.upper()
        if P in info["ground"] or P in ("VGND", "VNB"):
            conn.append("0")
        elif P in info["power"]:
            n = "vddl" if P == "VDDL" else "vpwr"
            sup[n] = info["supply"][P]
            conn.append(n)
        elif P in info["ins"] or P == info["out"]:
            conn.append(node(P))
        else:
            raise ValueError("%s: port %s not in PININFO" % (name, p))
    # the cell's R+C netlist with extresist's negative capacitors folded
    cut = os.path.join(os.path.dirname(os.path.abspath(path)), "cell.pex.spice")
    nfold = fold_negative_caps(info["netlist"], cut)
    lines = ["* characterisation circuit of %s at %s" % (name, corner),
             "* %s with %d negative capacitor(s) folded (bench.fold_negative_caps)" % (
                 os.path.relpath(info["netlist"]), nfold),
             ".lib %s %s" % (MODELS, c["model"]),
             ".include %s" % cut,
             ".temp %g" % c["temp"],
             ".include %s" % OPTIONS,
             ".option num_threads=1"]  # tolerances: char/ngspice_options.spice
    for n, v in sorted(sup.items()):
        lines.append("v_%s %s 0 %g" % (n, n, v))
    for p in info["ins"]:
        lines.append("v_%s %s 0 pwl(0 0 1 0)" % (p.lower(), node(p)))
    lines.append("cload %s 0 1f" % node(info["out"]))
    lines.append("* breakpoints only (the static bench's log-time grid)")
    lines.append("v_bp n_bp 0 pwl(0 0 1 0)")
    lines.append("xdut %s %s" % (" ".join(conn), info.get("subckt", name)))
    lines.append(".end")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return sup


def grid(info, corner, ref_only):
    """(slews, loads, constraint indices, ref slew index, ref load index)."""
    slews, loads = plan.slews(corner), plan.loads(info, info["drive"])
    if ref_only:
        return [slews[plan.REF_SLEW]], [loads[plan.REF_LOAD]], [0], 0, 0
    return slews, loads, plan.CONSTRAINT_IDX, plan.REF_SLEW, plan.REF_LOAD


def resim_point(info, corner):
    """The re-simulation point: halfway between table indices 2 and 3, on the
    slew axis of the re-simulated arc's input (CLK of a flop, the first input
    otherwise: an isolation clamp's A is a 1.8 V pin, plan.slews)."""
    pin = info["clock"] if info["family"] == "flop" else info["ins"][0]
    s, l = plan.slews(corner, info["swing"][pin]), plan.loads(info, info["drive"])
    return (s[2] + s[3]) / 2, (l[2] + l[3]) / 2


def seed_bracket(name, idx, ramp, i, j, a, leads):
    """Search bracket (lo, hi), nutmeg expressions, of a constraint at input slew
    ramp[i] (i = idx[a]) x CLK slew ramp[j], seeded from the results already found
    (name(ii, jj): the variable holding the result at ramp[ii] x ramp[jj]).  Both
    neighbours known: the plane through the three nearest results; one: around it;
    none: a wide bracket (leads: setup, recovery, the input before the edge; else
    hold, removal, after it)."""
    b = idx.index(j)
    if a and b:
        ip, jp = idx[a - 1], idx[b - 1]
        mid = "(%s + %s - %s)" % (name(ip, j), name(i, jp), name(ip, jp))
        return "%s - 0.05 * $u" % mid, "%s + 0.05 * $u" % mid
    if a:
        d = "(0.1 * $u + %g)" % (0.5 * abs(ramp[i] - ramp[idx[a - 1]]))
        return "%s - %s" % (name(idx[a - 1], j), d), "%s + %s" % (name(idx[a - 1], j), d)
    if b:
        d = "(0.1 * $u + %g)" % (0.5 * abs(ramp[j] - ramp[idx[b - 1]]))
        return "%s - %s" % (name(i, idx[b - 1]), d), "%s + %s" % (name(i, idx[b - 1]), d)
    r = ramp[i]
    return ("-0.3 * $u", "0.7 * $u + 0.5 * %g" % r) if leads \
        else ("-0.5 * $u - 0.5 * %g" % r, "0.5 * $u + 0.5 * %g" % r)


def flop(info, corner, key, ref_only=False):
    """Control code of the flop bench for one cell (KEY names it in results).
    REF_ONLY: every table reduced to the reference point (comparison only)."""
    S = sections("flop")
    V = info["swing"]["Q"]
    slews, loads, idx, rs, rl = grid(info, corner, ref_only)
    ramp = [s * plan.RAMP for s in slews]
    base = dict(V=V, VH=V / 2, V20=plan.SLEW_LO * V, V80=plan.SLEW_HI * V,
                CELL=key, ISUP="i(v_vpwr)")
    code = []
    # the table bench's D lead, in u (char.py lengthens it when a setup needs more)
    phk = info.get("phk", plan.PHK_NLDM)

    def onbad(k, i, j):
        return "echo E %s %s %d %d no bracket: the end that should pass failed or the end that should fail passed" % (
            key, k, i, j)

    def run(rc, rd, cl, c, mode, phx="0"):
        """One transient: capture value c; mode nldm / setup / holdd / holdg /
        mpwh / mpwl.  PHX lengthens the low phase (setup: by tau; hold: by twice
        the setup); mpwh sets the test edge's high phase to tau (50 %-50 %),
        mpwl the low phase before it."""
        nc = 1 - c
        # mpwh: D leads the test edge as in the table bench (its clk-to-Q is the nominal)
        k = phk if mode in ("nldm", "mpwh") else 2
        x = "tau * (tau gt 0)" if mode == "setup" else phx
        kv = dict(base, RC=rc, RD=rd, CL=cl, R0=rc, DEGRADE=plan.DEGRADE,
                  PHH="4" if mode == "mpwl" else "1.5",
                  PHL="tau - rc" if mode == "mpwl" else "r0 + 2 * rd + rc / 2 + %g * u + %s" % (k, x),
                  PHT="tau" if mode == "mpwh" else "rc + phh",
                  NSTEP=plan.NSTEP if mode == "nldm" else plan.NSTEP_SEARCH,
                  TRAN=tran("$&tmax", "$&tstop", key))
        if mode == "nldm":
            kv.update(DA=nc * V, DB=c * V, DC=c * V, QPRE=nc * V, QEND=c * V,
                      TX="tF + r0 + u / 4", TY="tstop + 1e-6", TSTOP="tH + rc + 2 * u")
        elif mode == "setup":
            kv.update(DA=nc * V, DB=c * V, DC=c * V, QPRE=nc * V, QEND=c * V,
                      TX="t50 - tau - rd / 2", TY="tstop + 1e-6", TSTOP="t50 + 2.5 * u")
        elif mode == "holdd":
            kv.update(DA=nc * V, DB=c * V, DC=nc * V, QPRE=nc * V, QEND=c * V,
                      TX="tF + r0", TY="t50 + tau - rd / 2", TSTOP="t50 + 2.5 * u")
        elif mode == "holdg":   # Q already holds c; the glitch-peak rule
            kv.update(DA=c * V, DB=c * V, DC=nc * V, QPRE=c * V, QEND=c * V,
                      TX="tF + r0", TY="t50 + tau - rd / 2", TSTOP="t50 + 2.5 * u")
        elif mode == "mpwh":
            # Q must take c in the short high phase and keep it through the low
            # phase after it: the run stops before the tail's rising edge
            kv.update(DA=nc * V, DB=c * V, DC=c * V, QPRE=nc * V, QEND=c * V,
                      TX="tF + r0 + u / 4", TY="tstop + 1e-6", TSTOP="tH")
        else:   # mpwl: D changes mid init high phase, the low phase must take it in
            kv.update(DA=nc * V, DB=c * V, DC=c * V, QPRE=nc * V, QEND=c * V,
                      TX="tA + r0 + phh / 2", TY="tstop + 1e-6", TSTOP="t50 + 2.5 * u")
        text = fill(S["run"], **kv)
        if mode in ("setup", "holdd", "mpwh", "mpwl"):
            text += fill(S["pass_deg"], **kv)
        elif mode == "holdg":
            exc = "qmax" if c == 0 else "%g - qmin" % V
            text += fill(S["pass_glitch"], EXCURSION=exc, GLITCH=plan.GLITCH, **kv)
        return text

    def nldm(ramps, cls, prefix):
        """clk-to-Q, Q transition and energies over CLK ramp x load."""
        for j, rc in enumerate(ramps):
            for c in (1, 0):
                for i, cl in enumerate(cls):
                    after = "set ucur = $u"
                    if i == 0:
                        after += "\nset urow0 = $u"
                    if i == rl:
                        after += "\nset nom_%d_%d = $tcqv\nset uc_%d_%d = $u\nset un_%d_%d = $uused" % (c, j, c, j, c, j)
                    energy = fill(S["nldm_energy"], **dict(base, CL=cl, QEND=c * V))
                    code.append(fill(S["nldm"], UVAR="ucur", RUN=run(rc, rc, cl, c, "nldm"),
                                     KEY="%s_%s" % (prefix, "rf"[1 - c]), I=j, J=i, QEND=c * V,
                                     EDGE="rise" if c else "fall", ENERGY=energy,
                                     EOUT="$&earc $&ecf $&ecr $&ed", AFTER=after, **base))
                code.append("set ucur = $urow0")

    # a reset/set flop: its control held inactive (high) for every CLK/D bench
    ctl = info.get("ctl")
    hold_ctl = "alter @v_%s[pwl] = [ 0 %g 1 %g ]" % (ctl.lower(), V, V) if ctl else None
    if ctl:
        code.append(hold_ctl)

    # ---- NLDM: clk-to-Q and Q transition over CLK slew x load; energies
    code.append("set ucur = %g" % plan.U0[corner])
    nldm(ramp, loads, "nldm")

    # ---- setup and hold: D slew (i) x CLK slew (j), capture value c
    cl = loads[rl]
    eps = "%g * $nom" % plan.EPS
    for kind, mode in (("setup", "setup"), ("hold", "holdd")):
        for c in (1, 0):
            ddir = "rf"[1 - c] if kind == "setup" else "rf"[c]      # direction of the D edge
            for j in idx:
                for a, i in enumerate(idx):
                    rd, rc = ramp[i], ramp[j]
                    res = "r_%s%s_%d_%d" % (kind, ddir, i, j)
                    name = lambda ii, jj: "$r_%s%s_%d_%d" % (kind, ddir, ii, jj)
                    lo0, hi0 = seed_bracket(name, idx, ramp, i, j, a, kind == "setup")
                    k = "%s_%s" % ("setup" if kind == "setup" else "holdd", ddir)
                    # a hold run holds D at c since the start of the low phase: twice the
                    # setup of that D edge (measured first) before the clock, at least
                    # and room for D to go back to the other value before the clock at the
                    # failing end: twice the setup of that edge too (TSPC17-V1 at ff -40 C:
                    # a D fall 13 us before the clock was not captured, so nothing failed)
                    phx = "2 * (abs($r_setup%s_%d_%d) + abs($r_setup%s_%d_%d))" % (
                        "rf"[1 - c], i, j, "rf"[c], i, j) if kind == "hold" else "0"
                    code.append(fill(S["search"], UVAR="uc_%d_%d" % (c, j), NOMVAR="nom_%d_%d" % (c, j),
                                     LO0=lo0, HI0=hi0, EPS=eps, RUN=run(rc, rd, cl, c, mode, phx),
                                     KEY=k, I=i, J=j, RESVAR=res, FTOL=plan.FTOL,
                                     ONBAD=onbad(k, i, j) if kind == "setup" else
                                     "set %s_f = -1\n  echo N %s %s %d %d degradation found no bracket: glitch-peak rule" % (res, key, k, i, j),
                                     **base))
                    if kind == "setup" and i == j:
                        # the table bench's D edge must lead the clock by twice the setup
                        # found, or its clk-to-Q (the nominal) was not the undegraded one
                        lead = "%g + %g * $un_%d_%d" % (rc + 2.5 * rc, phk - 0.25, c, j)
                        code.append("let x = $%s gt 0.5 * (%s)\nset x = \"$&x\"\nif $x eq 1\n"
                                    "  echo E %s %s %d %d setup beyond half the D lead of the table bench\nend"
                                    % (res, lead, key, k, i, j))
                    if kind == "hold":
                        # degradation not resolved (a cliff): the glitch-peak rule, searched
                        # just below the degradation result (the glitch comes first)
                        g = fill(S["search"], UVAR="uc_%d_%d" % (c, j), NOMVAR="nom_%d_%d" % (c, j),
                                 LO0="$%s - 0.15 * $u - %g" % (res, 0.1 * rd), HI0="$%s + 0.05 * $u" % res,
                                 EPS=eps, RUN=run(rc, rd, cl, c, "holdg", phx),
                                 KEY="holdg_%s" % ddir, I=i, J=j, RESVAR="resg", FTOL=plan.FTOL,
                                 ONBAD=onbad("holdg_" + ddir, i, j), **base)
                        code.append("let cliff = ($%s_f) lt %g\nset cliff = \"$&cliff\"\n"
                                    "if $cliff eq 1\n%send" % (res, plan.CLIFF - plan.DEGRADE, g))

    # ---- minimum pulse width of CLK, high (mpwh) and low (mpwl), per CLK slew, both
    # capture values, by the 10 % clk-to-Q degradation rule (as the kit's Liberty).
    # A pulse is never narrower than its own ramp (floor 1.01 ramps: the ramps must
    # not overlap); a flop that works at the floor gets the floor (an upper bound)
    for mode in ("mpwh", "mpwl"):
        for c in (1, 0):
            for j in idx:
                rc = ramp[j]
                res, k = "r_%s%d_%d" % (mode, c, j), "%s_%s" % (mode, "rf"[1 - c])
                floor = 1.01 * rc
                search = fill(S["search"], UVAR="uc_%d_%d" % (c, j), NOMVAR="nom_%d_%d" % (c, j),
                              LO0="%g" % floor, HI0="%g + 2 * $u" % floor, EPS=eps,
                              RUN=run(rc, rc, cl, c, mode), KEY=k, I=0, J=j, RESVAR=res,
                              FTOL=plan.FTOL, ONBAD=onbad(k, 0, j), **base)
                code.append("set u = $uc_%d_%d\nset nom = $nom_%d_%d\nset tau = %g\n%s\n"
                            "if $ok eq 1\n  echo R %s %s 0 %d %g %g $f $nom 1 0\n  set %s = %g\nelse\n%send"
                            % (c, j, c, j, floor, run(rc, rc, cl, c, mode), key, k, j, floor, floor,
                               res, floor, search))

    # ---- the asynchronous control's arcs and checks (reset/set flops)
    if ctl:
        code.append(async_arcs(info, key, corner, ramp, loads, idx, rs, rl, S, base, onbad))

    # ---- pin capacitance, leakage per state, energy per cycle (reference slew and load)
    ev, expect = flop_events(ctl, info.get("ctl_force"))
    code.append("set uref = $uc_1_%d" % rs)
    code.append(static(info, key, ev, expect, "uref", ramp[rs], loads[rl]))
    if ctl:
        code.append(hold_ctl)
    code.append(epc(info, key, corner, ramp[rs], loads[rl]))

    # ---- re-simulation point between table indices (checked against the Liberty)
    if not ref_only:
        ps, pl = resim_point(info, corner)
        code.append("set ucur = $uc_1_%d" % rs)
        rl = -1
        nldm([ps * plan.RAMP], [pl], "pt")
    return "\n".join(code)


def static(info, key, events, expect, uvar, rr, cl):
    """Pin capacitance (Eq. 7) and leakage per state from one event sequence.

    EVENTS: [(pin, value)] applied one after the other from all inputs at 0;
    EXPECT: the output value after each event (None: not checked).  Two runs
    of the same sequence: a short one (gap 4 u, fine steps) integrates each
    input source's charge between 1 % and 99 % of the ramp, C = Q / 0.98 V;
    a long one (gap 4000 u: slow nodes settle; the DC operating point is no
    substitute, cells with feedback have more than one) averages the supply
    current over the last fifth of each state.  Results:
    'R key cap_<pin>_<r|f> <k> 0 C' and 'R key leak <k> 0 P Vout'."""
    out, ins = info["out"], info["ins"]
    sups = sorted(set(("vddl" if p == "VDDL" else "vpwr") for p in info["power"]))
    code = []
    for name, gapk, tmax in (("caps", 4, "rr / 4"), ("leak", 4000, "gap / 40")):
        n = len(events)
        lines = ["destroy all", "let x = $nrt + 1", 'set nrt = "$&x"',
                 "let u = $%s" % uvar, "let rr = %g" % rr, "let gap = %d * u" % gapk,
                 "let tmax = %s" % tmax, "let t0 = 1e-9"]
        for k in range(1, n + 1):
            lines.append("let t%d = t%d + rr + gap" % (k, k - 1))
            lines.append("let e%d = t%d + rr" % (k, k))
        lines.append("let tstop = t%d + rr + gap" % n)
        level = {p: 0 for p in ins}
        pts = {p: ["0 0"] for p in ins}
        for k, (p, v) in enumerate(events, 1):
            pts[p].append("$&t%d %g $&e%d %g" % (k, level[p] * info["swing"][p], k, v * info["swing"][p]))
            level[p] = v
        for p in ins:
            lines.append("alter @v_%s[pwl] = [ %s ]" % (p.lower(), " ".join(pts[p])))
        lines.append("alter cload %g" % cl)
        if name == "leak":
            # time steps of gap/40 would step over the settling after each edge:
            # breakpoints at e + u/4, u/2, u, 2u ... (a log-time grid) keep it exact
            bp, lvl = ["0 0"], 0
            for k in range(1, n + 1):
                m = 0
                while 2 ** m / 4.0 < 0.8 * gapk:
                    lines.append("let x = e%d + %g * u" % (k, 2 ** m / 4.0))
                    lines.append('set p%d_%d = "$&x"' % (k, m))
                    lvl = 1 - lvl
                    bp.append("$p%d_%d %g" % (k, m, lvl * 1e-6))
                    m += 1
            lines.append("alter @v_bp[pwl] = [ %s ]" % " ".join(bp))
        else:
            lines.append("alter @v_bp[pwl] = [ 0 0 1 0 ]")
        for k in range(1, n + 1):
            lines += ['let x = t%d + 0.01 * rr' % k, 'set a%d = "$&x"' % k,
                      'let x = t%d + 0.99 * rr' % k, 'set b%d = "$&x"' % k,
                      'let x = t%d + rr + 0.8 * gap' % k, 'set l%d = "$&x"' % k,
                      'let x = t%d + rr + 0.99 * gap' % k, 'set m%d = "$&x"' % k]
        lines.append(tran("$&tmax", "$&tstop", key))
        for k, (p, v) in enumerate(events, 1):
            if name == "caps":
                sign = "-" if v else ""
                lines += ["meas tran q%d integ i(v_%s) from=$a%d to=$b%d" % (k, p.lower(), k, k),
                          "let c%d = %sq%d / (%g)" % (k, sign, k, (1 - 2 * plan.CAP_LO) * info["swing"][p]),
                          "echo R %s cap_%s_%s %d 0 $&c%d" % (key, p, "rf"[1 - v], k, k)]
            else:
                pw = " + ".join("-%g * i%s_%d" % (info["supply"]["VDDL" if s == "vddl" else "VPWR"], s, k)
                                for s in sups)
                for s in sups:
                    lines.append("meas tran i%s_%d avg i(v_%s) from=$l%d to=$m%d" % (s, k, s, k, k))
                lines += ["let p%d = %s" % (k, pw)]
            lines += ["meas tran v%d find v(%s) at=$m%d" % (k, node(out), k)]
            if expect[k - 1] is not None:
                lines += ["let x = abs(v%d - %g) gt 0.1 * %g" % (k, expect[k - 1] * info["swing"][out], info["swing"][out]),
                          'set x = "$&x"',
                          "if $x eq 1", "  echo E %s %s %d output not at its expected level" % (key, name, k), "end"]
            if name == "leak":
                lines.append("echo R %s leak %d 0 $&p%d $&v%d" % (key, k, k, k))
        code += lines
    return "\n".join(code)


def flop_events(ctl=None, force=None):
    """Event sequence of the flop's static bench: every (CLK, D, Q) state once,
    each input edge in both directions; EXPECT is Q after each event.
    CTL (RESET_B or SET_B, forcing Q = FORCE while low): it starts low (all
    inputs start at 0), is released first, and at the end it is asserted and
    held through every (CLK, D) state, then released: the four asserted
    states and both of its edges."""
    ev = [("CLK", 1), ("D", 1), ("CLK", 0), ("D", 0), ("D", 1), ("CLK", 1),
          ("D", 0), ("CLK", 0), ("D", 1), ("CLK", 1), ("CLK", 0)]
    q, s, expect = None, {"CLK": 0, "D": 0}, []
    if ctl:
        ev = [(ctl, 1)] + ev + [(ctl, 0), ("CLK", 1), ("D", 0), ("CLK", 0), (ctl, 1)]
        q, s[ctl] = force, 0
    for p, v in ev:
        if p == "CLK" and v == 1 and s["CLK"] == 0 and s.get(ctl, 1):
            q = s["D"]
        s[p] = v
        if ctl and not s[ctl]:
            q = force
        expect.append(q)
    return ev, expect


def async_arcs(info, key, corner, ramp, loads, idx, rs, rl, S, base, onbad):
    """Control code of a reset/set flop's asynchronous arcs (char/benches/async.ctl):
      ctl_q    control-to-Q delay and Q transition over control slew x load, with
               the energies of the assertion (Q changes), the release and an
               assertion with Q already forced (the control pin's own energy);
      recovery the release before the rising CLK edge after which the edge
               still captures D (= U) within the 10 % clk-to-Q degradation rule
               (nominal: clk-to-Q after a release long before the edge), over
               control slew x CLK slew, searched as setup;
      removal  the release after the rising CLK edge after which Q stays forced:
               degradation cannot resolve it (Q does not switch when it passes),
               so the glitch-peak rule (paper V-B): Q may move towards U by at
               most 10 % of VDD; searched as hold's glitch-peak search;
      mpwc     the narrowest low pulse of the control (50 %-50 %) that forces Q
               within the 10 % degradation rule of its control-to-Q delay and
               keeps it, per control slew (floor 1.01 ramps, as CLK's)."""
    A = sections("async")
    ctl, F = info["ctl"], info["ctl_force"]
    V = info["swing"]["Q"]
    U = 1 - F
    cl = loads[rl]
    code = []

    def run(ra, rc, cl_, mode):
        kv = dict(base, RC=rc, RA=ra, RS=ra if mode in ("ctl_q", "mpwc") else ramp[0], R0=ramp[0],
                  CTL=ctl.lower(), DU=U * V, CL=cl_, NSTEP=plan.NSTEP if mode == "ctl_q" else plan.NSTEP_SEARCH,
                  TRAN=tran("$&tmax", "$&tstop", key), LETS="", TAIL="", DEGRADE=plan.DEGRADE)
        far = "tS + 1"             # no test edge in the run
        tstop_rel = "t50 + 2.5 * u + (tR + ra + 2.5 * u - t50 - 2.5 * u) * (tR + ra gt t50)"
        if mode == "ctl_q":
            kv.update(TC=far, T50="tC + rc / 2", TR="s2 + 2 * u", TPRE="tS", QPRE=U * V, QEND=F * V,
                      LETS="let a3 = r2 + 2 * u\nlet a4 = a3 + rs\nlet a5 = a4 + 2 * u\nlet a6 = a5 + ra\n"
                           'set a3 = "$&a3"\nset a5 = "$&a5"',
                      TAIL="$&a3 %g $&a4 0 $&a5 0 $&a6 %g" % (V, V), TSTOP="a6 + 2 * u")
        elif mode == "recovery":     # released tau before the edge's 50 % point
            kv.update(TC="s2 + u + ra + tau * (tau gt 0)", T50="tC + rc / 2", TR="t50 - tau - ra / 2",
                      TPRE="tC", QPRE=F * V, QEND=U * V, TSTOP=tstop_rel)
        elif mode == "removal":      # released tau after the edge's 50 % point
            kv.update(TC="s2 + 2 * u + ra", T50="tC + rc / 2", TR="t50 + tau - ra / 2",
                      TPRE="tC", QPRE=F * V, QEND=F * V, TSTOP=tstop_rel)
        else:                        # mpwc: a low pulse of tau (50 %-50 %), CLK low
            kv.update(TC=far, T50="tS + rs / 2", TR="t50 + tau - ra / 2", TPRE="tS", QPRE=U * V,
                      QEND=F * V, TSTOP="tR + ra + 2.5 * u")
        kv["LETS"] = fill(kv["LETS"], **kv) if kv["LETS"] else ""
        text = fill(A["arun"], **kv)
        if mode in ("recovery", "mpwc"):
            text += fill(S["pass_deg"], **kv)
        elif mode == "removal":
            exc = "qmax" if F == 0 else "%g - qmin" % V
            text += fill(S["pass_glitch"], EXCURSION=exc, GLITCH=plan.GLITCH, **kv)
        return text

    # ---- control-to-Q over control slew (j) x load (i); the time scale starts at
    # the clk-to-Q one of the capture of U
    edge = "rise" if F else "fall"
    code.append("set ucur = $uc_%d_%d" % (U, rs))
    for j, ra in enumerate(ramp):
        for i, c_ in enumerate(loads):
            after = "set ucur = $u"
            if i == 0:
                after += "\nset urow0 = $u"
            if i == rl:
                after += "\nset anom_%d = $tcqv\nset ua_%d = $uused" % (j, j)
            code.append(fill(A["anldm"], UVAR="ucur", RUN=run(ra, ramp[0], c_, "ctl_q"), KEY="ctl_q",
                             I=j, J=i, QEND=F * V, EDGE=edge, AFTER=after, **dict(base, CL=c_)))
        code.append("set ucur = $urow0")

    # ---- nominal clk-to-Q after a release long before the edge, per CLK slew
    for j in idx:
        code.append(fill(A["anom"], UVAR="uc_%d_%d" % (U, j), TAU="4 * $u + %g" % ramp[idx[-1]],
                         RUN=run(ramp[idx[-1]], ramp[j], cl, "recovery"), NOMVAR="nomr_%d" % j,
                         KEY="nom_rec", I=0, J=j, **base))

    # ---- recovery and removal: control slew (i) x CLK slew (j), brackets seeded
    # from the neighbours as the setup/hold tables
    eps = "%g * $nom" % plan.EPS
    for kind in ("recovery", "removal"):
        for j in idx:
            for a, i in enumerate(idx):
                ra, rc = ramp[i], ramp[j]
                res = "r_%s_%d_%d" % (kind, i, j)
                name = lambda ii, jj: "$r_%s_%d_%d" % (kind, ii, jj)
                lo0, hi0 = seed_bracket(name, idx, ramp, i, j, a, kind == "recovery")
                code.append(fill(S["search"], UVAR="uc_%d_%d" % (U, j), NOMVAR="nomr_%d" % j,
                                 LO0=lo0, HI0=hi0, EPS=eps, RUN=run(ra, rc, cl, kind), KEY=kind,
                                 I=i, J=j, RESVAR=res, FTOL=plan.FTOL, ONBAD=onbad(kind, i, j), **base))
                if kind == "recovery":
                    # the nominal's release (4 u + the slowest ramp before the edge)
                    # must lead by twice the recovery found, or it was not undegraded
                    code.append("let x = $%s gt 0.5 * (4 * $uc_%d_%d + %g)\nset x = \"$&x\"\nif $x eq 1\n"
                                "  echo E %s recovery %d %d recovery beyond half the nominal's release lead\nend"
                                % (res, U, j, ramp[idx[-1]], key, i, j))

    # ---- minimum low pulse of the control, per control slew
    for j in idx:
        ra = ramp[j]
        floor = 1.01 * ra
        res = "r_mpwc_%d" % j
        search = fill(S["search"], UVAR="ua_%d" % j, NOMVAR="anom_%d" % j, LO0="%g" % floor,
                      HI0="%g + 2 * $u" % floor, EPS=eps, RUN=run(ra, ramp[0], cl, "mpwc"), KEY="mpwc",
                      I=0, J=j, RESVAR=res, FTOL=plan.FTOL, ONBAD=onbad("mpwc", 0, j), **base)
        code.append("set u = $ua_%d\nset nom = $anom_%d\nset tau = %g\n%s\n"
                    "if $ok eq 1\n  echo R %s mpwc 0 %d %g %g $f $nom 1 0\n  set %s = %g\nelse\n%send"
                    % (j, j, floor, run(ra, ramp[0], cl, "mpwc"), key, j, floor, floor, res, floor, search))
    return "\n".join(code)


def epc(info, key, corner, rr, cl):
    """Energy per cycle at the corner's stated clock for 100 % and 0 % data
    activity (D = 0 and D = 1).  One settling cycle, then plan.ENERGY_CYCLES
    measured: supply energy, and the energy the CLK and D drivers deliver on
    their rising edges (charge into the pin times VDD).  Q is sampled before
    every edge: 'ok' = 1 only if the flop followed D at this clock.
    'R key epc <case> 0 E_supply E_clk E_d ok'."""
    V, T, n = info["swing"]["Q"], plan.CLOCK_PERIOD[corner], plan.ENERGY_CYCLES
    code = []
    for case, bits in (("a100", [(k + 1) % 2 for k in range(n + 2)]),
                       ("a0d0", [0] * (n + 2)), ("a0d1", [1] * (n + 2))):
        # rising CLK edges start at (k + 1) T - rr/2; D changes at mid low phase
        clk = ["0 0"]
        for k in range(n + 1):
            t = (k + 1) * T - rr / 2
            clk.append("%g 0 %g %g %g %g %g 0" % (t, t + rr, V, t + T / 2, V, t + T / 2 + rr))
        d = ["0 %g" % (bits[0] * V)]
        for k in range(1, n + 2):
            t = k * T + T / 2 + T / 4 - rr / 2
            d.append("%g %g %g %g" % (t, bits[k - 1] * V, t + rr, bits[k] * V))
        t0, t1 = 2 * T - T / 4, (n + 2) * T - T / 4      # whole cycles after the first
        rises = " + ".join("qc%d" % k for k in range(n))
        tmax = max(rr / 2, T / 400)
        code += ["destroy all", "let x = $nrt + 1", 'set nrt = "$&x"',
                 "alter @v_clk[pwl] = [ %s ]" % " ".join(clk),
                 "alter @v_d[pwl] = [ %s ]" % " ".join(d),
                 "alter cload %g" % cl,
                 tran("%g" % tmax, "%g" % t1, key),
                 "meas tran qs integ i(v_vpwr) from=%g to=%g" % (t0, t1)]
        for k in range(n):
            t = (k + 2) * T - rr / 2
            code.append("meas tran qc%d integ i(v_clk) from=%g to=%g" % (k, t, t + rr))
        qd = []
        for k in range(2, n + 2):
            if bits[k] > bits[k - 1]:
                t = k * T + T / 2 + T / 4 - rr / 2
                code.append("meas tran qd%d integ i(v_d) from=%g to=%g" % (k, t, t + rr))
                qd.append("qd%d" % k)
        oks = []
        for k in range(n):      # Q after edge (k+1) T is bits[k], sampled before the next edge
            code.append("meas tran s%d find v(n_q) at=%g" % (k, (k + 2) * T - rr))
            oks.append("(abs(s%d - %g) lt %g)" % (k, bits[k] * V, 0.1 * V))
        code += ["let es = -%g * qs / %d" % (V, n),
                 "let ec = -%g * (%s) / %d" % (V, rises, n),
                 "let ed = -%g * (%s) / %d" % (V, " + ".join(qd) or "0", n),
                 "let ok = %s" % " and ".join(oks),
                 "echo R %s epc %s 0 $&es $&ec $&ed $&ok" % (key, case)]
    return "\n".join(code)


def gray_events(ins):
    """Walk every input state once in Gray order and back to all-zero: each
    input rises and falls at least once.  [(pin, value)], [state after]."""
    n = len(ins)
    codes = [k ^ (k >> 1) for k in range(2 ** n)] + [0]
    ev, states = [], []
    for a, b in zip(codes, codes[1:]):
        bit = (a ^ b).bit_length() - 1
        pin = ins[n - 1 - bit]
        ev.append((pin, (b >> bit) & 1))
        states.append(tuple((b >> (n - 1 - i)) & 1 for i in range(n)))
    return ev, states


def comb(info, corner, key, ref_only=False):
    """Control code of the combinational bench: every input-to-output arc over
    input slew x load, then pin capacitance and leakage per state, then the
    first arc at the re-simulation point."""
    S = sections("comb")
    out, ins = info["out"], info["ins"]
    Vo = info["swing"][out]
    slews, loads, _, rs, rl = grid(info, corner, ref_only)
    sups = sorted(set(("vddl" if p == "VDDL" else "vpwr") for p in info["power"]))
    volts = {s: info["supply"]["VDDL" if s == "vddl" else "VPWR"] for s in sups}
    tt = {tuple(int(ch) for ch in k): v for k, v in info["truth"].items()}
    code = ["set ucur = %g" % plan.U0[corner], "set uref = 0"]

    def arcs(pin, points, prefix):
        arc = info["arcs"][pin]
        side = dict(zip(ins, arc["when"]))
        q0 = tt[tuple(side[p] for p in ins)]
        q1 = 1 - q0
        for p in ins:
            if p != pin:
                v = side[p] * info["swing"][p]
                code.append("alter @v_%s[pwl] = [ 0 %g 1 %g ]" % (p.lower(), v, v))
        qm, e1, e2 = [], [], []
        for s in sups:
            qm += ["meas tran qa_%s integ i(v_%s) from=$tA to=$tB" % (s, s),
                   "meas tran qb_%s integ i(v_%s) from=$tB to=$tstop" % (s, s)]
            e1.append("-%g * qa_%s" % (volts[s], s))
            e2.append("-%g * qb_%s" % (volts[s], s))
        for j, s, i, cl in points:
            after = "set ucur = $u"
            if i == 0:
                after = "set urow0 = $u\nset ucur = $u"
            if (j, i) == (rs, rl):      # the static bench takes the slowest arc's scale
                after += "\nlet x = $uref + ($u - $uref) * ($u gt $uref)\nset uref = \"$&x\""
            if i == len(loads) - 1:
                after += "\nset ucur = $urow0"
            kv = dict(UVAR="ucur", R=s * plan.RAMP, PHK=2, NSTEP=plan.NSTEP, PIN=pin.lower(),
                      VIN=info["swing"][pin], CL=cl, OUT=node(out), Q0=q0 * Vo, Q1=q1 * Vo,
                      VOUT=Vo, VH=Vo / 2, V20=plan.SLEW_LO * Vo, V80=plan.SLEW_HI * Vo,
                      E1="rise" if q1 else "fall", E2="fall" if q1 else "rise",
                      QMEAS="\n    ".join(qm),
                      E1EXPR=" + ".join(e1) + (" - %g" % (cl * Vo * Vo) if q1 else ""),
                      E2EXPR=" + ".join(e2) + (" - %g" % (cl * Vo * Vo) if q0 else ""),
                      CELL=key, KEY=prefix + pin, I=j, J=i, AFTER=after,
                      TRAN=tran("$&tmax", "$tstop", key))
            code.append(fill(S["nldm"], **kv))

    for pin in ins:
        ps = plan.slews(corner, info["swing"][pin])
        arcs(pin, [(j, s, i, cl) for j, s in enumerate(ps) for i, cl in enumerate(loads)], "arc_")
    ev, states = gray_events(ins)
    code.append(static(info, key, ev, [tt[st] for st in states], "uref",
                       slews[rs] * plan.RAMP, loads[rl]))
    if not ref_only:
        ps, pl = resim_point(info, corner)
        code.append("set ucur = $uref")
        arcs(ins[0], [(0, ps, -1, pl)], "pt_")
    return "\n".join(code)


BENCHES = {"flop": flop, "comb": comb, "iso": comb, "lsup": comb, "lsupen": comb}
