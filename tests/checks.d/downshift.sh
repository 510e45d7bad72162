# A 1.8 V signal entering the 0.5 V island (sourced by tests/checks.sh, cells
# in "$@"): every isolation clamp with A at the 1.8 V level on its R+C extraction, tt and
# ss 25 C: no forward-biased junction, every terminal's static current within the
# leakage bound (checks/downshift.sh); planted faults: A on a pfet drain, A leaking to VPWR.
case " $* " in *" yafl__isolo_1 "*)
    for k in tt ss fault_junction fault_leak; do c "downshift_$k" "bash checks/downshift.sh $k"; done ;;
esac
unset -v k
