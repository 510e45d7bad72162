#!/usr/bin/env python3
"""Write the ngspice deck that characterises one up-shifter (lsup / lsupen).

Thin glue: it maps the cell's ports (their order differs between the hand
CDL and the extraction) and writes one deck; every measurement is ngspice's.
The deck appends "key value" lines to RESULTS; checks/crossing_sim.sh judges.

Bench (all at the CORNER, 25 C, VPWR = 1.8 V):
  * A is driven by an island drive-1 output stage powered from VDDL
    (nfet_01v8_lvt 0.42/0.15, pfet_01v8 0.84/0.15, as the kit's flop Q stage):
    the shifter's MN2 is source-driven, so the driver is part of the story.
  * X loaded with CLOAD_PER_DRIVE x drive.
  * Cell pins VPWR(+VPB), VDDL and A go through 0 V ammeters: static currents
    and energies are the cell's own (driver and load source excluded, load
    charge included).
  * tran at VDDL = 0.5: A low 0-1 us, high 1-3 us, low 3-5 us (half period
    2 us = half of the island's 250 kHz clock): levels at the end of each half,
    delay A(50%) -> X(0.9 V), energy per transition (integral of the cell's
    pin power over the half period).
  * VDDL sweep 0.5 .. 0.15 V (step 0.025): the same tran; a point passes when
    X reaches >= 1.71 and <= 0.09 V by the end of each half period.
  * op (DC steady state) with A = 0 and A = VDDL: pin currents and X.
  lsupen (EN pin) in addition, with EN = 0:
  * op with A = 0 and A = VDDL (VDDL = 0.5), and with VDDL = 0 (driver off);
  * tran with A toggling: max X;
  * a second copy whose A is connected only through 1 Gohm to a source swept
    0 .. 1.8 V (dc sweep), at VDDL = 0.5 and VDDL = 0: max X and max supply
    current.

usage: crossing_deck.py NETLIST SUBCKT CORNER DECK RESULTS

Planted bench faults (env CROSSING_FAULT), to prove the judge bites:
  leak       1 Gohm from the cell's VPWR pin to ground (1.8 nA static)
  en_active  EN stays high where the clamp tests want it low
"""
import os
import re
import sys

# the kit's shared simulator options (gmin): char/ngspice_options.spice
OPTIONS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'char', 'ngspice_options.spice')
# the kit's model library: only our devices, cut from the PDK's combined library
# at build time (mk/models.mk, char/slimlib.py; equal to it bit for bit)
MODELS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'build', 'models', 'sky130_slim.lib.spice')

CLOAD_PER_DRIVE = 5e-15
VPWR = 1.8
VDDL = 0.5
SWEEP = [round(0.5 - 0.025 * k, 3) for k in range(15)]   # 0.500 .. 0.150


def ports_of(netlist, subckt):
    """Port order of SUBCKT as written in NETLIST."""
    text = open(netlist).read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(subckt), text, re.M | re.I)
    if not m:
        sys.exit("crossing_deck: subckt %s not found in %s" % (subckt, netlist))
    return [p for p in m.group(1).split() if "=" not in p]


def inst(name, subckt, ports, conn):
    unknown = [p for p in ports if p.upper() not in conn]
    if unknown:
        sys.exit("crossing_deck: unexpected ports %s" % unknown)
    return "%s %s %s" % (name, " ".join(conn[p.upper()] for p in ports), subckt)


def echo(w, res, pairs):
    """One ngspice echo per "key value" line: a failed measurement leaves the
    key alone on its line instead of shifting the values after it."""
    for k, v in pairs:
        w(f"echo \"{k} {v}\" >> {res}")


def main(a):
    if len(a) != 5:
        sys.exit(__doc__)
    netlist, subckt, corner, deck, results = a
    fault = os.environ.get("CROSSING_FAULT", "")
    if fault not in ("", "leak", "en_active"):
        sys.exit("crossing_deck: unknown CROSSING_FAULT %s" % fault)
    m = re.search(r"_(\d+)$", subckt)
    if not m:
        sys.exit("crossing_deck: no drive suffix in %s" % subckt)
    drive = int(m.group(1))
    ports = ports_of(netlist, subckt)
    en = "EN" in [p.upper() for p in ports]
    res = os.path.abspath(results)
    main_conn = {"A": "ac", "EN": "en", "VDDL": "vlc", "X": "x", "VPWR": "vpc",
                 "VPB": "vpc", "VGND": "0", "VNB": "0"}
    flt_conn = {"A": "af", "EN": "0", "VDDL": "vddl2", "X": "xf", "VPWR": "vpwr2",
                "VPB": "vpwr2", "VGND": "0", "VNB": "0"}
    out = []
    w = out.append
    w(f"* crossing bench: {subckt} at {corner}, 25 C, VPWR {VPWR} V" + (f" FAULT {fault}" if fault else ""))
    w(f".lib {MODELS} {corner}")
    w(f".include {OPTIONS}")
    w(f".include {os.path.abspath(netlist)}")
    # (gear comes from char/ngspice_options.spice: trapezoidal ringing showed up here as +-100 nA on supply currents)
    w(".option num_threads=1")
    w(".temp 25")
    w(f"Vdd vpwr 0 {VPWR}")
    w(f"Vl vddl 0 {VDDL}")
    w(f"Ven en 0 {VPWR}")
    w("Vip vpwr vpc 0")
    w("Vil vddl vlc 0")
    w("Via a ac 0")
    # island driver (inverting): a0 high -> A low
    w(f"Va0 a0 0 dc {VDDL} pulse({VDDL} 0 1u 1n 1n 2u 4u)")
    w("XDn a a0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15")
    w("XDp a a0 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15")
    w(inst("Xdut", subckt, ports, main_conn))
    w(f"Cl x 0 {CLOAD_PER_DRIVE * drive:g}")
    if fault == "leak":
        w("Rleak vpc 0 1G   $ planted fault")
    # the cell's pin power
    w("Bp pw 0 v = {0}*i(Vip) + v(vddl)*i(Vil) + v(a)*i(Via)".format(VPWR))
    if en:
        w(f"Vdd2 vpwr2 0 {VPWR}")
        w(f"Vl2 vddl2 0 {VDDL}")
        w("Vs s 0 0")
        w("Ra af s 1G")
        if fault == "en_active":
            flt_conn["EN"] = "vpwr2"          # planted fault
        w(inst("Xflt", subckt, ports, flt_conn))
    w(".control")
    w("set noaskquit")
    w(f"echo \"drive {drive}\" > {res}")
    w(f"echo \"has_en {int(en)}\" >> {res}")
    # ---- steady states (DC)
    for tag, a0 in (("a0", VDDL), ("a1", 0)):
        w(f"alter Va0 dc = {a0}")
        w("op")
        echo(w, res, [(f"op_{tag}_x", "$&v(x)"), (f"op_{tag}_ivpwr", "$&i(Vip)"),
                      (f"op_{tag}_ivddl", "$&i(Vil)"), (f"op_{tag}_ia", "$&i(Via)")])
    # ---- nominal transient, then the VDDL sweep (same stimulus)
    for v in SWEEP:
        tag = "nom" if v == VDDL else "v%03d" % round(v * 1000)
        w(f"alter Vl dc = {v}")
        w(f"alter @Va0[pulse] = [ {v} 0 1u 1n 1n 2u 4u ]")
        # 2 ns steps for the nominal point's delays, 10 ns for the sweep
        w("tran %s 5u" % ("2n" if tag == "nom" else "10n"))
        w("meas tran xl0 find v(x) at=0.99u")
        w("meas tran xh find v(x) at=2.99u")
        w("meas tran xl find v(x) at=4.99u")
        w(f"meas tran tr trig v(a) val={v / 2:g} rise=1 targ v(x) val={VPWR / 2:g} rise=1")
        w(f"meas tran tf trig v(a) val={v / 2:g} fall=1 targ v(x) val={VPWR / 2:g} fall=1")
        if tag == "nom":
            w("meas tran erise integ v(pw) from=0.9u to=2.9u")
            w("meas tran efall integ v(pw) from=2.9u to=4.9u")
            echo(w, res, [("nom_" + k, "$&" + k) for k in
                          ("xl0", "xh", "xl", "tr", "tf", "erise", "efall")])
        else:
            w(f"echo \"sweep {v} $&xl0 $&xh $&xl $&tr $&tf\" >> {res}")
    if en:
        w(f"alter Vl dc = {VDDL}")
        w(f"alter @Va0[pulse] = [ {VDDL} 0 1u 1n 1n 2u 4u ]")
        w("alter Ven dc = %g" % (VPWR if fault == "en_active" else 0))
        for tag, vl, a0 in (("en0_a0", VDDL, VDDL), ("en0_a1", VDDL, 0), ("en0_vl0", 0, 0)):
            w(f"alter Vl dc = {vl}")
            w(f"alter Va0 dc = {a0}")
            w("op")
            echo(w, res, [(f"op_{tag}_x", "$&v(x)"), (f"op_{tag}_ivpwr", "$&i(Vip)"),
                          (f"op_{tag}_ivddl", "$&i(Vil)"), (f"op_{tag}_ia", "$&i(Via)")])
        w(f"alter Vl dc = {VDDL}")
        w("tran 10n 5u")
        w("meas tran xmax max v(x)")
        echo(w, res, [("en0_tran_xmax", "$&xmax")])
        for tag, vl in (("vl05", VDDL), ("vl0", 0)):
            w(f"alter Vl2 dc = {vl}")
            w("dc Vs 0 1.8 0.02")
            w("let itot = abs(i(Vdd2)) + abs(i(Vl2))")
            w("meas dc xmax max v(xf)")
            w("meas dc imax max itot")
            w("let ia = abs(i(Vs))")
            w("meas dc iamax max ia")
            echo(w, res, [(f"float_{tag}_xmax", "$&xmax"), (f"float_{tag}_imax", "$&imax"),
                          (f"float_{tag}_iamax", "$&iamax")])
    w(f"echo \"done 1\" >> {res}")
    w(".endc")
    w(".end")
    os.makedirs(os.path.dirname(os.path.abspath(deck)), exist_ok=True)
    with open(deck, "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
