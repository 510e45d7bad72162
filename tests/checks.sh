#!/bin/bash
# checks.sh CELL... -- print the kit's checks as "name<TAB>command" for tests/run.sh.
# Which checks a cell gets follows its family (flops: D/CLK/Q pattern tests).
set -u
c() { printf '%s\t%s\n' "$1" "$2"; }
c drc_magic_array   "bash checks/check.sh drc_magic_array"
c drc_klayout_array "bash checks/check.sh drc_klayout_array"
for cell in "$@"; do
    for k in drc_magic_taps drc_klayout_taps lvs lef; do c "${k}_$cell" "bash checks/check.sh $k $cell"; done
    case $cell in
      yafl__tspc*|yafl__tgl*)
        for k in sch_tt sch_ss pex_tt pex_ss \
                 fault_spacing_magic fault_spacing_klayout fault_lkp_lvs fault_lkp_sim fault_pattern; do
            c "${k}_$cell" "bash checks/check.sh $k $cell"
        done ;;
    esac
done
