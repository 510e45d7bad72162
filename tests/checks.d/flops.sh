# Flop family (sourced by tests/checks.sh): pattern tests on the schematic and
# on the R+C extraction at tt and ss, and the planted faults of each check.
for cell in "$@"; do
    case $cell in
      yafl__tspc*|yafl__tgl*)
        for k in sch_tt sch_ss \
                 fault_spacing_magic fault_spacing_klayout fault_lkp_lvs fault_lkp_sim fault_pattern; do
            c "${k}_$cell" "bash checks/check.sh $k $cell"
        done ;;
    esac
done
# the clocked-transistor table is regenerated from the CDLs and must equal the committed one;
# a CDL copy with M13's gate moved off CLK must change it
c clocked_report "bash checks/check.sh clocked_report"
c fault_clocked_report "bash checks/check.sh fault_clocked_report"

# Corners (issue 10): every flop at 15 corners reaches the corner's target clock
# (10 kHz and the target, checks/corner_deck.py --verdict), the committed table of
# highest clocks (make corners) was made from today's inputs, and a planted 1 Gohm
# leak on the master node SP of the first TSPC17 flop must fail its tt verdict.
for cell in "$@"; do
    case $cell in
      yafl__tspc*|yafl__tgl*)
        for m in tt ss ff sf fs; do for t in n40 025 125; do
            c "corner_${m}_${t}_$cell" "bash checks/check.sh corner_${m}_$t $cell"; done; done ;;
    esac
    # Monte Carlo (mk/mc.mk), 10 samples per X1 TSPC17 flop at tt and ss: none may fail
    case $cell in
      yafl__tspc17*_1)
        for k in tt ss; do c "mc_${k}_$cell" "bash checks/check.sh mc_$k $cell"; done ;;
    esac
done
c corners_report "bash checks/check.sh corners_report"
c fault_corners_leak "bash checks/check.sh fault_corners_leak"
