"""Turn the raw result lines of a session (results.json) into tables.

One processed dict per cell, shared by the Liberty writer, the Verilog
specify view, the datasheet, the comparison report and the checks.
Times in s, capacitances in F, energies in J, powers in W (SI throughout;
the writers convert to Liberty units).
"""
import json
import bench


def load(path):
    return json.load(open(path))


def _grid(raw, key, col, ni, nj, idx_i=None, idx_j=None):
    """Table [a][b] of column COL from raw['key']['a,b'] (None where missing)."""
    idx_i = idx_i or list(range(ni))
    idx_j = idx_j or list(range(nj))
    d = raw.get(key, {})
    return [[(d.get("%d,%d" % (a, b)) or [None] * (col + 1))[col] for b in idx_j] for a in idx_i]


def interp(xs, ys, table, x, y):
    """Bilinear interpolation (and extrapolation) in table[i][j] over xs x ys,
    between the two nearest indices, as an STA tool does."""
    def seg(v, vs):
        if len(vs) == 1:
            return 0, 0, 0.0
        k = max(0, min(len(vs) - 2, sum(1 for a in vs if a <= v) - 1))
        return k, k + 1, (v - vs[k]) / (vs[k + 1] - vs[k])
    i0, i1, fx = seg(x, xs)
    j0, j1, fy = seg(y, ys)
    a = table[i0][j0] * (1 - fy) + table[i0][j1] * fy
    b = table[i1][j0] * (1 - fy) + table[i1][j1] * fy
    return a * (1 - fx) + b * fx


def _mean(xs):
    xs = [x for x in xs if x is not None]
    return sum(xs) / len(xs) if xs else None


def caps(raw, pins):
    """{pin: {'rise': C, 'fall': C, 'all': [(event, dir, C)]}} (Eq. 7 averages)."""
    out = {}
    for p in pins:
        r = [v[0] for v in raw.get("cap_%s_r" % p, {}).values()]
        f = [v[0] for v in raw.get("cap_%s_f" % p, {}).values()]
        out[p] = dict(rise=_mean(r), fall=_mean(f), rise_range=[min(r), max(r)] if r else None,
                      fall_range=[min(f), max(f)] if f else None)
    return out


def leakage(raw, states):
    """[(state dict, power W)] for each distinct state (first time it is reached)."""
    seen, out = set(), []
    for k, st in enumerate(states, 1):
        key = tuple(sorted(st.items()))
        v = raw.get("leak", {}).get("%d,0" % k)
        if key in seen or v is None or None in st.values():
            continue
        seen.add(key)
        out.append((st, v[0]))
    return out


def flop_states(ctl=None, force=None):
    ev, expect = bench.flop_events(ctl, force)
    s, states = {"CLK": 0, "D": 0}, []
    if ctl:
        s[ctl] = 0
    for (p, v), q in zip(ev, expect):
        s[p] = v
        states.append(dict(s, Q=q))
    return states


def flop(cell):
    raw, slews, loads = cell["raw"], cell["slews"], cell["loads"]
    n, m = len(slews), len(loads)
    t = dict(kind="flop", slews=slews, loads=loads)
    for d, key in (("rise", "nldm_r"), ("fall", "nldm_f")):
        t[d] = dict(delay=_grid(raw, key, 0, n, m), trans=_grid(raw, key, 1, n, m),
                    energy=_grid(raw, key, 2, n, m))
    r = cell["ref"][1]
    # CLK pin energy when Q does not change (rise: the tail's second rising edge;
    # fall: the tail's falling edge), mean of the Q=1 and Q=0 rows, at the ref load
    t["clk_energy"] = dict(
        rise=[_mean([raw["nldm_r"]["%d,%d" % (j, r)][4], raw["nldm_f"]["%d,%d" % (j, r)][4]]) for j in range(n)],
        fall=[_mean([raw["nldm_r"]["%d,%d" % (j, r)][3], raw["nldm_f"]["%d,%d" % (j, r)][3]]) for j in range(n)])
    # D pin energy (D edge while CLK is low, the master follows it)
    t["d_energy"] = dict(rise=[raw["nldm_r"]["%d,%d" % (j, r)][5] for j in range(n)],
                         fall=[raw["nldm_f"]["%d,%d" % (j, r)][5] for j in range(n)])
    idx = cell["cidx"]
    t["cslews"] = [slews[i] for i in cell["cidx"]]
    for kind in ("setup", "hold"):
        for d in "rf":
            vals, meth = [], []
            for i in idx:
                row, mrow = [], []
                for j in idx:
                    k = "%d,%d" % (i, j)
                    if kind == "setup":
                        v = raw.get("setup_" + d, {}).get(k)
                        row.append(v[0] if v else None); mrow.append("degradation")
                    else:
                        g = raw.get("holdg_" + d, {}).get(k)
                        v = raw.get("holdd_" + d, {}).get(k)
                        if g:
                            row.append(g[0]); mrow.append("glitch-peak")
                        else:
                            row.append(v[0] if v else None); mrow.append("degradation")
                vals.append(row); meth.append(mrow)
            t["%s_%s" % (kind, d)] = vals
            t["%s_%s_method" % (kind, d)] = meth
    # minimum CLK pulse width per CLK slew: the wider of the two capture values
    for kind, key in (("mpw_high", "mpwh"), ("mpw_low", "mpwl")):
        row = []
        for j in idx:
            v = [raw.get("%s_%s" % (key, d), {}).get("0,%d" % j) for d in "rf"]
            row.append(max(x[0] for x in v) if all(v) else None)
        t[kind] = row
    meta = cell["meta"]
    ctl = meta.get("ctl")
    if ctl:
        t["ctl"] = async_tables(cell)
    t["caps"] = caps(raw, ["CLK", "D"] + ([ctl] if ctl else []))
    t["leakage"] = leakage(raw, flop_states(ctl, meta.get("ctl_force")))
    t["epc"] = {k.split(",")[0]: dict(supply=v[0], clk=v[1], d=v[2], ok=bool(v[3]))
                for k, v in raw.get("epc", {}).items()}
    return t


def async_tables(cell):
    """The asynchronous control of a reset/set flop: control-to-Q (delay,
    transition, energy over control slew x load), the control pin's energy
    (rise: release, fall: assertion with Q already forced) at the reference
    load, recovery and removal (control slew x CLK slew) and the narrowest
    low pulse of the control (per control slew)."""
    raw, meta = cell["raw"], cell["meta"]
    n, m = len(cell["slews"]), len(cell["loads"])
    r, idx = cell["ref"][1], cell["cidx"]
    q = raw.get("ctl_q", {})
    at = lambda j, col: (q.get("%d,%d" % (j, r)) or [None] * 5)[col]
    t = dict(pin=meta["ctl"], kind=meta["ctl_kind"], force=meta["ctl_force"],
             edge="rise" if meta["ctl_force"] else "fall",
             delay=_grid(raw, "ctl_q", 0, n, m), trans=_grid(raw, "ctl_q", 1, n, m),
             energy=_grid(raw, "ctl_q", 2, n, m),
             pin_energy=dict(rise=[at(j, 3) for j in range(n)], fall=[at(j, 4) for j in range(n)]))
    for kind in ("recovery", "removal"):
        t[kind] = _grid(raw, kind, 0, 0, 0, idx, idx)
    t["mpw_low"] = [(raw.get("mpwc", {}).get("0,%d" % j) or [None])[0] for j in idx]
    t["method"] = dict(recovery="degradation", removal="glitch-peak")
    return t


def comb(cell):
    """Arcs of a combinational cell: for each input, the output rise and fall
    tables (delay, transition, internal energy) over input slew x load."""
    raw, slews, loads, meta = cell["raw"], cell["slews"], cell["loads"], cell["meta"]
    n, m = len(slews), len(loads)
    ins = meta["ins"]
    truth = {tuple(int(ch) for ch in k): v for k, v in meta["truth"].items()}
    t = dict(kind="comb", slews=slews, loads=loads, arcs={})
    for pin in ins:
        arc = meta["arcs"][pin]
        side = dict(zip(ins, arc["when"]))
        q0 = truth[tuple(side[p] for p in ins)]
        key = "arc_" + pin
        first = dict(delay=_grid(raw, key, 0, n, m), trans=_grid(raw, key, 1, n, m), energy=_grid(raw, key, 2, n, m))
        second = dict(delay=_grid(raw, key, 3, n, m), trans=_grid(raw, key, 4, n, m), energy=_grid(raw, key, 5, n, m))
        # the input rises first: the output rises first if q0 == 0
        rise, fall = (first, second) if q0 == 0 else (second, first)
        t["arcs"][pin] = dict(sense=arc["unate"], rise=rise, fall=fall, slews=cell["pin_slews"][pin],
                              when={p: v for p, v in side.items() if p != pin})
    t["caps"] = caps(raw, ins)
    ev, states = bench.gray_events(ins)
    t["leakage"] = leakage(raw, [dict(zip(ins, st)) for st in states])
    return t


def tie(cell):
    """A tie cell (char/tie.py): its leakage only."""
    return dict(kind="tie", slews=[], loads=[], caps={},
                leakage=[({}, cell["raw"]["leak"]["1,0"][0])])


def tables(cell):
    fam = cell["meta"]["family"]
    if fam == "flop":
        return flop(cell)
    if fam == "tie":
        return tie(cell)
    return comb(cell)


def missing(t):
    """Names of table entries that are None (a bench failed to measure them)."""
    bad = []
    def walk(x, path):
        if x is None:
            bad.append(path)
        elif isinstance(x, dict):
            for k, v in x.items():
                walk(v, "%s.%s" % (path, k))
        elif isinstance(x, list):
            for k, v in enumerate(x):
                walk(v, "%s[%d]" % (path, k))
    walk(t, "")
    return bad
