# Characterisation (sourced by tests/checks.sh; cells in "$@"): the Liberty of
# every corner read by OpenSTA/OpenROAD without warnings and timing a netlist of
# every cell, the committed views equal to the regenerated ones, one arc per
# cell re-simulated between table indices within 10 %, the timing views; and a
# planted fault for each (exit 1 = caught).
for corner in tt ss; do
    c "char_sta_$corner"   "bash char/check.sh sta $corner"
    c "char_resim_$corner" "bash char/check.sh resim $corner"
done
c char_regen         "bash char/check.sh regen"
c char_specify       "bash char/check.sh specify"
for f in sta resim regen specify; do
    c "fault_char_$f" "bash char/check.sh fault $f"
done
