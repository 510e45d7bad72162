#!/usr/bin/env python3
"""Write an ngspice deck that clocks a bit pattern through a D flop.

Thin glue: it only turns the pattern into PWL sources and sample points.
D settles at the middle of the CLK-low phase (a quarter period before the
rising edge) and flips to its opposite 0.3 period after the edge, while CLK
is high; Q is sampled just before the next rising edge.  The deck
writes one line per cycle: cycle, sampled Q voltage.

usage: pattern_deck.py NETLIST SUBCKT CORNER VDD PERIOD_S PATTERN OUT_DECK OUT_SAMPLES [CLOAD_F]
"""
import re, sys, os

# the kit's shared simulator options (gmin): char/ngspice_options.spice
OPTIONS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'char', 'ngspice_options.spice')
# the kit's model library: only our devices, cut from the PDK's combined library
# at build time (mk/models.mk, char/slimlib.py; equal to it bit for bit)
MODELS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'build', 'models', 'sky130_slim.lib.spice')

def ports_of(netlist, subckt):
    """Port order of SUBCKT as written in NETLIST (extracted port order varies)."""
    text = open(netlist).read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(subckt), text, re.M | re.I)
    if not m:
        sys.exit("pattern_deck: subckt %s not found in %s" % (subckt, netlist))
    return [p for p in m.group(1).split() if "=" not in p]

def main(a):
    if len(a) < 8:
        sys.exit(__doc__)
    netlist, subckt, corner, vdd, per, pattern, deck, samples = a[:8]
    cload = a[8] if len(a) > 8 else "2f"
    vdd, per = float(vdd), float(per)
    bits = [c for c in open(pattern).read() if c in "01"]
    if not bits:
        sys.exit("pattern_deck: no bits in %s" % pattern)
    tr = per / 100.0                      # 1% edges: sharp but finite
    # rising edges at t=(k+1)*per; bit k is valid from mid-low phase before edge k+1 to after it
    # D events: bit k settles mid CLK-low before edge k+1; 0.3 period after that
    # edge (CLK high) D flips to the opposite value, so a latch that is
    # transparent in either phase shows the wrong bit at the sample point
    events, prev = [], int(bits[0])
    for k in range(len(bits)):
        events.append(((k + 1.3) * per, 1 - int(bits[k])))
        if k + 1 < len(bits):
            events.append(((k + 1.75) * per, int(bits[k + 1])))
    pts = ["0 %g" % (vdd * prev)]
    for t, v in events:
        pts += ["%g %g" % (t, vdd * prev), "%g %g" % (t + tr, vdd * v)]
        prev = v
    conn = {"CLK": "clk", "D": "d", "Q": "q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    ports = ports_of(netlist, subckt)
    unknown = [p for p in ports if p.upper() not in conn]
    if unknown:
        sys.exit("pattern_deck: unexpected ports %s" % unknown)
    inst = " ".join(conn[p.upper()] for p in ports)
    ncyc = len(bits) + 1
    tstop = (ncyc + 0.5) * per
    # sample Q 2% of a period before each rising edge k+2 -> value captured at edge k+1
    meas = "\n".join("meas tran q%d find v(q) at=%g" % (k, (k + 2) * per - per * 0.02)
                     for k in range(len(bits)))
    prints = " ".join("q%d" % k for k in range(len(bits)))
    os.makedirs(os.path.dirname(os.path.abspath(deck)), exist_ok=True)
    with open(deck, "w") as f:
        f.write(f"""* pattern test of {subckt} at {corner} {vdd} V, period {per:g} s
.lib {MODELS} {corner}
.include {OPTIONS}
.include {os.path.abspath(netlist)}
.option num_threads=1
.temp 25
Vdd vpwr 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {per - tr/2:g} {tr:g} {tr:g} {per/2 - tr:g} {per:g})
Vd d 0 pwl({' '.join(pts)})
Xdut {inst} {subckt}
Cload q 0 {cload}
.ic v(q)=0
.control
set noaskquit
tran {per/200:g} {tstop:g} uic
{meas}
echo "" > {os.path.abspath(samples)}
""")
        for k in range(len(bits)):
            f.write(f"echo {k} $&q{k} >> {os.path.abspath(samples)}\n")
        f.write(".endc\n.end\n")

if __name__ == "__main__":
    main(sys.argv[1:])
