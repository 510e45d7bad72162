# Crossing family (sourced by tests/checks.sh): up-shifters yafl__lsup_* and
# yafl__lsupen_*.  Extracted benches at tt and ss for every cell; the hand CDL
# bench at tt and ss for drive 1 (the CDLs differ only in output fingers,
# which LVS ties to the layout); LEF and Verilog checks; one Magic run for the
# VDDL-rail check of all shifters; planted faults on the drive-1 cells.
shifters=0
for cell in "$@"; do
    case $cell in
      yafl__lsup_*|yafl__lsupen_*)
        shifters=1
        for k in pex_tt pex_ss lef model; do
            c "crossing_${k}_$cell" "bash checks/crossing_check.sh $k $cell"
        done
        case $cell in
          *_1) for k in sch_tt sch_ss fault_vddl_lvs fault_vddl_rails fault_vddl_lef \
                        fault_cut_sim fault_leak_sim fault_model; do
                   c "crossing_${k}_$cell" "bash checks/crossing_check.sh $k $cell"
               done
               case $cell in yafl__lsupen_*)
                   c "crossing_fault_clamp_sim_$cell" "bash checks/crossing_check.sh fault_clamp_sim $cell" ;;
               esac ;;
        esac ;;
    esac
done
[ $shifters = 1 ] && c crossing_rails "bash checks/crossing_check.sh rails"
unset -v shifters
