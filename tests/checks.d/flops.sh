# Flop family (sourced by tests/checks.sh): pattern tests on the schematic of every
# flop, and the planted faults of the checks.  A fault proves a checker (DRC, LVS, the
# pattern bench and its comparison), the same code for every flop, so each commit plants
# them in one flop of each kind, in turn with the commit count (every flop over
# successive commits): 16 flops x 5 faults each time cost about 15 CPU min of CI.
fturn=$(git -C "$(dirname "${BASH_SOURCE[0]}")" rev-list --count HEAD 2>/dev/null || echo 0)
ftspc=() fdf=()
for cell in "$@"; do
    case $cell in
      yafl__tspc*|yafl__tgl*)
        ftspc+=("$cell")
        for k in sch_tt sch_ss; do c "${k}_$cell" "bash checks/check.sh $k $cell"; done ;;
      yafl__df*)
        # reset/set flops: the same pattern tests with the control tied inactive
        # (checks/ctl_wrap.py)
        fdf+=("$cell")
        for k in sch_tt sch_ss; do c "${k}_$cell" "bash checks/check.sh $k $cell"; done ;;
    esac
done
if [ ${#ftspc[@]} -gt 0 ]; then
    cell=${ftspc[$(( fturn % ${#ftspc[@]} ))]}
    for k in fault_spacing_magic fault_spacing_klayout fault_lkp_lvs fault_lkp_sim fault_pattern; do
        c "${k}_$cell" "bash checks/check.sh $k $cell"
    done
fi
if [ ${#fdf[@]} -gt 0 ]; then
    # no LKP node in these, so no lkp faults
    cell=${fdf[$(( fturn % ${#fdf[@]} ))]}
    for k in fault_spacing_magic fault_spacing_klayout fault_pattern; do
        c "${k}_$cell" "bash checks/check.sh $k $cell"
    done
fi
unset fturn ftspc fdf
# the clocked-transistor table is regenerated from the CDLs and must equal the committed one;
# a CDL copy with M13's gate moved off CLK must change it
c clocked_report "bash checks/check.sh clocked_report"
c fault_clocked_report "bash checks/check.sh fault_clocked_report"

# Corners (issue 10): each flop at 15 corners, re-run up to the corner's target
# clock (checks/corner_deck.py --verdict); the re-run must give what the committed
# table reports/corners.md (make corners) says, and a target not met there is a row
# of reports/unmet.md.  corners_report checks that the table was made from today's
# inputs (every netlist, the deck writer, options, pattern); fault_corners_leak plants
# a 10 Mohm leak on the master node SP of the first TSPC17 flop, which must change it
# (and its Monte Carlo samples: fault_mc_leak).
# A full re-run of every flop and corner costs about 50 CPU minutes, so CI re-runs a
# share that rotates with the commit (YAFL_CORNER_SHARE=K: one pair in K, by the
# number of commits; K=1 runs them all): every pair is re-run once in K commits.
share=${YAFL_CORNER_SHARE:-4}
turn=$(( $(git -C "$(dirname "${BASH_SOURCE[0]}")" rev-list --count HEAD 2>/dev/null || echo 0) % share ))
i=0; picked=0
for cell in "$@"; do
    case $cell in
      yafl__tspc*|yafl__tgl*)
        for m in tt ss ff sf fs; do for t in n40 025 125; do
            if [ $(( i % share )) = $turn ]; then
                c "corner_${m}_${t}_$cell" "bash checks/check.sh corner_${m}_$t $cell"; picked=$((picked + 1))
            fi
            i=$((i + 1)); done; done ;;
    esac
    # Monte Carlo (mk/mc.mk): the first 10 samples of seed 1 of each X1 TSPC17 flop at
    # tt and ss 25 C, at the clock it states there, against reports/mc.md
    case $cell in
      yafl__tspc17*_1)
        for k in tt ss; do c "mc_${k}_$cell" "bash checks/check.sh mc_$k $cell"; done ;;
    esac
done
echo "[checks] corners: $picked of $i flop-corner pairs re-run this commit (turn $turn of $share)" >&2
# The reset/set flops (yafl__dfrtp_N, yafl__dfstp_N) are not rows of reports/corners.md:
# their 15 corners are checks/dfr_corners.sh (the 40-bit pattern and static hold with the
# control tied inactive, plus the reset/set bench checks/reset_deck.py, at each corner's
# target clock), which must pass every corner.  A cell's full sweep is 30 ngspice runs,
# about 32 CPU min (yafl__dfrtp_1 on a loaded machine), so CI re-runs a share of the
# (cell, corner) pairs that turns with the commit count: one pair in YAFL_DFR_SHARE
# (default 12; 1 = all), each pair its own check; every pair is re-run once in 12 commits.
dshare=${YAFL_DFR_SHARE:-12}
dturn=$(( $(git -C "$(dirname "${BASH_SOURCE[0]}")" rev-list --count HEAD 2>/dev/null || echo 0) % dshare ))
i=0; picked=0
for cell in "$@"; do
    case $cell in
      yafl__df*)
        for m in tt ss ff sf fs; do for t in -40 25 125; do
            if [ $(( i % dshare )) = $dturn ]; then
                c "dfr_corner_${m}_${t/-/n}_$cell" "DFR_CORNERS=$m:$t bash checks/dfr_corners.sh $cell build/ext/$cell/$cell.pex.spice build/chk/dfr_corner_${m}_${t/-/n}_$cell verdict both"
                picked=$((picked + 1))
            fi
            i=$((i + 1)); done; done ;;
    esac
done
echo "[checks] reset/set flop corners: $picked of $i pairs re-run this commit (turn $dturn of $dshare)" >&2
# its planted fault: dfrtp_1 with RESET_B tied inactive inside must fail the reset bench
case " $* " in *" yafl__dfrtp_1 "*)
    c fault_dfr_reset "bash checks/dfr_corners.sh yafl__dfrtp_1 build/ext/yafl__dfrtp_1/yafl__dfrtp_1.pex.spice build/chk/fault_dfr_reset fault" ;;
esac
unset dshare dturn
unset share turn i picked
c corners_report "bash checks/check.sh corners_report"
c fault_corners_report "bash checks/check.sh fault_corners_report"
c fault_corners_leak "bash checks/check.sh fault_corners_leak"
c fault_mc_leak "bash checks/check.sh fault_mc_leak"
# the Monte Carlo rows of each cell carry the stamp of their inputs (make mc re-runs only
# a cell whose inputs changed): mc_stamps fails on a stale one; its fault, a netlist copy
c mc_stamps "bash checks/check.sh mc_stamps"
c fault_mc_stamps "bash checks/check.sh fault_mc_stamps"
