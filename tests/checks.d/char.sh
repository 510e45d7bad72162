# Characterisation (sourced by tests/checks.sh; cells in "$@"): the Liberty of
# every corner read by OpenSTA/OpenROAD without warnings and timing a netlist of
# every cell; every committed view stamped with today's inputs; a rotating share
# of the cells re-characterised at every corner and compared byte for byte (with
# its arcs re-simulated between table indices); the timing views; power_down_function
# on every output pin; min_pulse_width on every clock pin; the isolation clamps as the
# HL down-shift (input_signal_level VPWRH); the reset/set flops' clear/preset arcs,
# recovery, removal and control pulse width (char_async); and a planted fault for each
# (exit 1 = caught).  `make char` regenerates everything.
for corner in $(cd char && python3 -c "import plan; print(' '.join(plan.CORNERS))"); do
    c "char_sta_$corner" "bash char/check.sh sta $corner"
done
c char_stamps        "bash char/check.sh stamps"
c char_rotate        "bash char/check.sh rotate"
c char_specify       "bash char/check.sh specify"
c char_pdf           "bash char/check.sh pdf"
c char_mpw           "bash char/check.sh mpw"
c char_hl            "bash char/check.sh hl"
# the reset/set flops' arcs: only while such a flop is a kit cell (they wait in wip/)
char_async=; case " $* " in *" yafl__dfrtp_"*|*" yafl__dfstp_"*) char_async=async ;; esac
[ -n "$char_async" ] && c char_async "bash char/check.sh async"
for f in sta resim stamps rotate specify pdf mpw hl $char_async; do
    c "fault_char_$f" "bash char/check.sh fault $f"
done
unset corner f char_async
