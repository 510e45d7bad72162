"""The characterisation plan: corners, table indices, reference point.

Every number the benches use that is not measured lives here (and is
stated in char/README.md and in the Liberty headers).
"""

# corner: SPICE model section, temperature, island supply (VPWR of a 0.5 V
# cell, VDDL of an up-shifter), the 1.8 V row's supply (VPWR of an up-shifter),
# Liberty file name.  Supplies +-10 %: the slow corners at 0.45 V, the fast at
# 0.55 V; the 1.8 V row at the kit's own corner supplies (ss 1.60 V:
# sky130_fd_sc_hd__ss_n40C_1v60, tt 1.80 V, ff 1.95 V: ff_n40C_1v95).
# tt and ss are the short names of the two 25 C corners.
CORNERS = {
    "tt":      dict(model="tt", temp=25,  vdd=0.50, vhv=1.80, lib="yafl__tt_025C_0v50"),
    "ss":      dict(model="ss", temp=25,  vdd=0.50, vhv=1.80, lib="yafl__ss_025C_0v50"),
    "ss_n40C": dict(model="ss", temp=-40, vdd=0.45, vhv=1.60, lib="yafl__ss_n40C_0v45"),
    "ss_125C": dict(model="ss", temp=125, vdd=0.45, vhv=1.60, lib="yafl__ss_125C_0v45"),
    "ff_n40C": dict(model="ff", temp=-40, vdd=0.55, vhv=1.95, lib="yafl__ff_n40C_0v55"),
    "ff_125C": dict(model="ff", temp=125, vdd=0.55, vhv=1.95, lib="yafl__ff_125C_0v55"),
}

# Input transition (20 %-80 %, seconds) per corner.  At 0.5 V the island's own
# buffers and flops produce 40 ns .. 0.5 us edges at tt and 4x that at ss.
# The other corners scale tt's axis by the 20-80 % fall of a clkinv_1 chain
# driving 8 fF (R+C, measured): tt 84 ns, ss_n40C (0.45 V) 39 us (x460),
# ss_125C (0.45 V) 120 ns (x1.4), ff_n40C (0.55 V) 61 ns (x0.7, tt's axis
# kept), ff_125C (0.55 V) 2.2 ns (x1/39).
SLEW = {
    "tt":      [5e-9, 20e-9, 60e-9, 180e-9, 500e-9],
    "ss":      [20e-9, 70e-9, 200e-9, 600e-9, 1.8e-6],
    "ss_n40C": [2e-6, 8e-6, 25e-6, 80e-6, 250e-6],
    "ss_125C": [10e-9, 30e-9, 90e-9, 270e-9, 800e-9],
    "ff_n40C": [5e-9, 20e-9, 60e-9, 180e-9, 500e-9],
    "ff_125C": [0.1e-9, 0.5e-9, 1.5e-9, 5e-9, 15e-9],
}
# 1.8 V inputs (the enable of a shifter, the data input A of an isolation
# clamp: the 1.8 V signal entering the island) come from kit cells: ns edges.
# The axis does not scale with the corner (nor with the swing above 1 V): a
# sky130_fd_sc_hd driver's slew is held by the kit's default_max_transition,
# 1.5 ns in its tt_025C_1v80, ss_n40C_1v60 and ff_n40C_1v95 files alike (99 %
# of their pins' max_transition are within 1.54 ns), and 0.05-5 ns spans that
# at every corner of CORNERS (whose vhv are those files' supplies).  A 1.8 V pin is
# driven to its corner's vhv with these edges (20-80 % of that swing).
SLEW_HV = {c: [0.05e-9, 0.2e-9, 0.6e-9, 1.5e-9, 5e-9] for c in SLEW}
SLEW_LO, SLEW_HI = 0.2, 0.8        # slew thresholds (fraction of the swing)
RAMP = 1.0 / (SLEW_HI - SLEW_LO)   # linear ramp 0-100 % = RAMP * slew
CAP_LO = 0.01                      # pin charge counted from 1 % to 99 % (Eq. 7)

# Output load (F) at drive 1; a cell of drive N gets N times these.
LOAD = [0.5e-15, 2e-15, 5e-15, 12e-15, 30e-15]          # 0.5 V outputs
LOAD_HV = [1e-15, 4e-15, 10e-15, 25e-15, 60e-15]        # 1.8 V outputs (shifters)

# Reference point (indices into SLEW and LOAD) for pin caps, energy per cycle,
# the datasheet and the comparison report; setup/hold use the load REF_LOAD.
REF_SLEW, REF_LOAD = 2, 1

# Setup/hold tables: D slew x CLK slew, over these indices of SLEW (3 x 3,
# as the kit's own constraint tables).
CONSTRAINT_IDX = [0, 2, 4]

# Stated clock for energy per cycle, per corner: slow enough for every flop
# compared, the kit's dfxtp_1 included (its clk-to-Q at 0.5 V is about 4 us at
# tt and 40 us at ss, extracted, with a 40 us setup for D falling at ss); the
# energy includes a period of leakage.
# The other corners scale with the inverter delay above (ss_n40C: ~85x ss).
CLOCK_PERIOD = {"tt": 10e-6, "ss": 200e-6, "ss_n40C": 5e-3, "ss_125C": 20e-6,
                "ff_n40C": 10e-6, "ff_125C": 1e-6}
ENERGY_CYCLES = 4                  # cycles measured (after one settling cycle)

# Low phase of a table (NLDM) run: D changes (PHK_NLDM - 0.25) u + 2.5 ramps
# before the clock, which must be twice the setup time (checked).
PHK_NLDM = 4
PHK_MAX = 64                       # char.py doubles it up to this for a long setup

# First guess of the time scale u (clk-to-Q + transition) per corner; the
# benches lengthen it by 3x until the output settles, so it only costs runs.
U0 = {"tt": 150e-9, "ss": 700e-9, "ss_n40C": 60e-6, "ss_125C": 200e-9,
      "ff_n40C": 150e-9, "ff_125C": 10e-9}

# Time step: tmax = u / NSTEP for table points and constraint searches.  With
# the tolerances of bench.TOL the tables move by under 0.2 % against u/100.
# Searches stop when the bracket is narrower than EPS * nominal clk-to-Q.
# They used to stop early at |f| <= 0.5 % with tmax = u/10: with slow edges f
# is flat in tau, so that stop landed anywhere in a stretch up to 20 ns wide at
# ss and two extractions of one cell (Magic's output order varies) gave setup
# values 18 ns apart; run to the bracket, they agree within EPS * nominal.
NSTEP = 25
NSTEP_SEARCH = 25
EPS = 0.01
DEGRADE = 1.10                     # 10 % clk-to-Q degradation rule
FTOL = 0.0                         # early stop at |f| <= FTOL: off (see above)
                                   # (f: relative clk-to-Q excess, or glitch excess / VDD)
GLITCH = 0.10                      # glitch-peak rule: 10 % of VDD
CLIFF = 1.05   # hold by degradation counts as converged only if the last passing
               # point shows at least 5 % clk-to-Q growth (else: glitch-peak)


def slews(corner, swing=0.5):
    """Input slews of a pin that swings SWING volts: the island's edges for a
    0.5 V pin, SLEW_HV for a 1.8 V pin (a shifter's EN, an isolation clamp's A;
    any swing above 1 V is a 1.8 V level: vhv is 1.60-1.95 V over CORNERS)."""
    return SLEW_HV[corner] if swing > 1.0 else SLEW[corner]


def loads(info, drive):
    hv = info["swing"][info["out"]] > 1.0
    return [c * drive for c in (LOAD_HV if hv else LOAD)]
