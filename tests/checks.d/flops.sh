# Flop family (sourced by tests/checks.sh): pattern tests on the schematic and
# on the R+C extraction at tt and ss, and the planted faults of each check.
for cell in "$@"; do
    case $cell in
      yafl__tspc*|yafl__tgl*)
        for k in sch_tt sch_ss pex_tt pex_ss \
                 fault_spacing_magic fault_spacing_klayout fault_lkp_lvs fault_lkp_sim fault_pattern; do
            c "${k}_$cell" "bash checks/check.sh $k $cell"
        done ;;
    esac
done
# the clocked-transistor table is regenerated from the CDLs and must equal the committed one;
# a CDL copy with M13's gate moved off CLK must change it
c clocked_report "bash checks/check.sh clocked_report"
c fault_clocked_report "bash checks/check.sh fault_clocked_report"

# Corners (issue 10, mk/corners.mk): every flop at 15 corners meets the targets
# (checks/corner_report.py), the committed table is the regenerated one, and a
# planted 1 Gohm leak on the master node SP of the first TSPC17 flop must fail.
for cell in "$@"; do
    case $cell in
      yafl__tspc*|yafl__tgl*) c "corners_$cell" "python3 checks/corner_report.py check build/corners $cell" ;;
    esac
    # Monte Carlo (mk/mc.mk), 10 samples per X1 TSPC17 flop at tt and ss: none may fail
    case $cell in
      yafl__tspc17*_1)
        for k in tt ss; do c "mc_${k}_$cell" "bash checks/check.sh mc_$k $cell"; done ;;
    esac
done
c corners_report "bash checks/check.sh corners_report"
c fault_corners_leak "bash checks/check.sh fault_corners_leak"
