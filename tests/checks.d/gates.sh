# Simple-gate family of the 0.5 V island (sourced by tests/checks.sh; cells in "$@"):
# clkinv, clkbuf, buf, isolo, isohi.  Every cell of a corner runs in one ngspice
# session; see checks/gates_check.sh for what each check proves.  The logic gates
# (inv, nand, nor, and, or, aoi/oai, xor, mux, tie): pin access is the
# router's own for every cell (pinaccess, tests/checks.sh); their truth tables on the extraction are guard_func_tt/ss
# (tests/checks.d/guards.sh), their delays the Liberty and reports/gates_twins.md.
gates_cells=() gates_iso=() gates_logic=()
for cell in "$@"; do
    case $cell in
      yafl__clkinv_*|yafl__clkbuf_*|yafl__buf_*) gates_cells+=("$cell") ;;
      yafl__isolo_*|yafl__isohi_*) gates_cells+=("$cell"); gates_iso+=("$cell") ;;
      yafl__lsup*|yafl__tspc*|yafl__tgl*|yafl__df*) ;;
      yafl__*) gates_logic+=("$cell") ;;
    esac
done
if [ ${#gates_cells[@]} -gt 0 ]; then
    for k in func_tt func_ss; do c "gates_$k" "bash checks/gates_check.sh $k ${gates_cells[*]}"; done
    if [ ${#gates_iso[@]} -gt 0 ]; then
        for k in float_tt float_ss; do c "gates_$k" "bash checks/gates_check.sh $k ${gates_iso[*]}"; done
    fi
    # planted faults, each on the cell it needs (skipped if that cell is absent)
    gates_has() { case " ${gates_cells[*]} " in *" $1 "*) return 0 ;; esac; return 1; }
    gates_has yafl__isolo_1  && for k in fault_lvs_isolo fault_func_tt fault_float; do
        c "gates_$k" "bash checks/gates_check.sh $k"; done
    gates_has yafl__isohi_1  && c gates_fault_lvs_isohi "bash checks/gates_check.sh fault_lvs_isohi"
    gates_has yafl__clkbuf_1 && c gates_fault_func_ss   "bash checks/gates_check.sh fault_func_ss"
    gates_has yafl__clkinv_1 && c gates_fault_balance   "bash checks/gates_check.sh fault_balance"
    unset -f gates_has
fi
unset -v gates_cells gates_iso gates_logic
