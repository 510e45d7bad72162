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
