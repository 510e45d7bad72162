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
