# Flop family (sourced by tests/checks.sh): pattern tests on the schematic of every
# flop.  The planted faults of the layout, LVS and pattern checks run on every flop
# (with every other cell) in tests/checks.d/guards.sh (checks/damage_all.sh).
for cell in "$@"; do
    case $cell in
      yafl__tspc*|yafl__tgl*|yafl__df*)
        # a reset/set flop: the same pattern tests with the control tied inactive
        # (checks/ctl_wrap.py)
        for k in sch_tt sch_ss; do c "${k}_$cell" "bash checks/check.sh $k $cell"; done ;;
    esac
done
# the clocked-transistor table is regenerated from the CDLs and must equal the committed one;
# a CDL copy with M13's gate moved off CLK must change it
c clocked_report "bash checks/check.sh clocked_report"
c fault_clocked_report "bash checks/check.sh fault_clocked_report"

# Corners: each flop at 15 corners (make corners, reports/corners.md, about 50 CPU
# minutes for the whole table).  corners_report checks that every row was made from
# today's inputs (every netlist, the deck writer, options, pattern).  A fixed set of
# flop-corner pairs is re-run up to the corner's target clock (checks/corner_deck.py
# --verdict) and must give the table's entry (a regeneration check; the stamps cover
# every row): each kind's X1 at ss -40 C (the coldest slow corner) and at sf -40 C (the
# weakest pfets: where TSPC17-V1 and TGL24 fail and TSPC17-V2 meets the target only);
# TSPC17-V2 X1 at its stated 2 MHz (tt 25 C) and at fs 125 C, TSPC17-V1 X1 at ss 25 C,
# TGL24 X1 at ff 125 C (the hot fast-nfet corners, where leakage is largest); every other
# drive at ff 25 C.  A pair at tt 25 C costs 200-300 CPU s (the ladder up to 2 MHz), the
# others 15-100 s: this set is about 10 CPU minutes.  fault_corners_leak plants a 10 Mohm
# leak on the master node SP of the first TSPC17 flop, which must change it (and its Monte
# Carlo samples: fault_mc_leak).
for cell in "$@"; do
    case $cell in
      yafl__tspc*_1|yafl__tgl*_1) pairs="ss_n40 sf_n40" ;;
      yafl__tspc*|yafl__tgl*)     pairs="ff_025" ;;
      *) pairs= ;;
    esac
    case $cell in
      yafl__tspc17v2_1) pairs="$pairs tt_025 fs_125" ;;
      yafl__tspc17v1_1) pairs="$pairs ss_025" ;;
      yafl__tgl24_1)    pairs="$pairs ff_125" ;;
    esac
    for p in $pairs; do c "corner_${p}_$cell" "bash checks/check.sh corner_$p $cell"; done
    # Monte Carlo (mk/mc.mk): the first 10 samples of seed 1 of each X1 TSPC17 flop at
    # tt and ss 25 C, at the clock it states there, against reports/mc.md
    case $cell in
      yafl__tspc17*_1)
        for k in tt ss; do c "mc_${k}_$cell" "bash checks/check.sh mc_$k $cell"; done ;;
    esac
done
# The reset/set flops (yafl__dfrtp_N, yafl__dfstp_N) are not rows of reports/corners.md:
# their 15 corners are checks/dfr_corners.sh (the 40-bit pattern and static hold with the
# control tied inactive, plus the reset/set bench checks/reset_deck.py, at each corner's
# target clock), a cell's full sweep about 32 CPU minutes.  CI re-runs a fixed pair set
# of each: tt 25 C (the stated clock) and ss -40 C (the longest removal).
for cell in "$@"; do
    case $cell in
      yafl__df*)
        for mt in tt:25 ss:-40; do m=${mt%%:*} t=${mt#*:}
            c "dfr_corner_${m}_${t/-/n}_$cell" "DFR_CORNERS=$m:$t bash checks/dfr_corners.sh $cell build/ext/$cell/$cell.pex.spice build/chk/dfr_corner_${m}_${t/-/n}_$cell verdict both"
        done ;;
    esac
done
# its planted fault: dfrtp_1 with RESET_B tied inactive inside must fail the reset bench
case " $* " in *" yafl__dfrtp_1 "*)
    c fault_dfr_reset "bash checks/dfr_corners.sh yafl__dfrtp_1 build/ext/yafl__dfrtp_1/yafl__dfrtp_1.pex.spice build/chk/fault_dfr_reset fault" ;;
esac
unset -v pairs p mt m t
c corners_report "bash checks/check.sh corners_report"
c fault_corners_report "bash checks/check.sh fault_corners_report"
c fault_corners_leak "bash checks/check.sh fault_corners_leak"
c fault_mc_leak "bash checks/check.sh fault_mc_leak"
# the Monte Carlo rows of each cell carry the stamp of their inputs (make mc re-runs only
# a cell whose inputs changed): mc_stamps fails on a stale one; its fault, a netlist copy
c mc_stamps "bash checks/check.sh mc_stamps"
c fault_mc_stamps "bash checks/check.sh fault_mc_stamps"
