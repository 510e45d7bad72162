#!/usr/bin/env python3
"""ctl_wrap.py NETLIST CELL OUTDIR -- a reset/set flop seen as a plain flop.

A flop with an asynchronous active-low control (RESET_B or SET_B: yafl__dfrtp_N,
yafl__dfstp_N) is wrapped in a subckt CELL_w with ports CLK D Q VGND VNB VPB
VPWR and the control tied to VPWR (inactive), as checks/dfr_corners.sh does for
checks/corner_deck.py, so every bench written for CLK D Q flops (the minimum-
supply scan, the pattern test of a damaged copy) runs on it unchanged.
Prints "NETLIST SUBCKT" to use: the wrapper (OUTDIR/CELL_w.spice, CELL_w), or
the netlist and cell as given when the cell has no such control.
"""
import os, sys

CONTROLS = ("RESET_B", "SET_B")


def ports(netlist, cell):
    text = open(netlist).read().replace("\n+", " ")
    for line in text.splitlines():
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == cell:
            return [p for p in w[2:] if "=" not in p]
    raise SystemExit("ctl_wrap: subckt %s not in %s" % (cell, netlist))


def wrap(netlist, cell, outdir):
    """(netlist, subckt) of the cell as a CLK D Q flop."""
    netlist = os.path.abspath(netlist)
    p = ports(netlist, cell)
    ctl = [x for x in p if x.upper() in CONTROLS]
    if not ctl:
        return netlist, cell
    os.makedirs(outdir, exist_ok=True)
    out = os.path.join(outdir, cell + "_w.spice")
    conn = " ".join("VPWR" if x in ctl else x for x in p)
    with open(out, "w") as f:
        f.write("* %s with %s tied to VPWR (inactive): a CLK D Q flop (checks/ctl_wrap.py)\n"
                ".include %s\n.subckt %s_w CLK D Q VGND VNB VPB VPWR\nXd %s %s\n.ends\n"
                % (cell, ctl[0], netlist, cell, conn, cell))
    return out, cell + "_w"


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    print("%s %s" % wrap(*sys.argv[1:]))
