# Minimum supply (sourced by tests/checks.sh): the committed reports/vmin.md was made
# from today's inputs (its stamp covers every cell), and a fixed set of its flop-corner
# pairs is re-run at the stated minimum (must pass) and 10 mV below (must fail: the scan
# stopped there): each flop kind's X1 at ss -40 C, the TSPC17-V2 X1 also at tt 25 C.
# `make vmin` makes it all.
c vmin_report       "bash checks/vmin_check.sh report"
for p in yafl__tspc17v2_1:tt25 yafl__tspc17v2_1:ssn40 yafl__tspc17v1_1:ssn40 yafl__tgl24_1:ssn40; do
    case " $* " in *" ${p%%:*} "*)
        c "vmin_point_${p#*:}_${p%%:*}" "bash checks/vmin_check.sh point ${p%%:*} ${p#*:}" ;;
    esac
done
unset -v p
c fault_vmin_report "bash checks/vmin_check.sh fault_report"
c fault_vmin_point  "bash checks/vmin_check.sh fault_point"
