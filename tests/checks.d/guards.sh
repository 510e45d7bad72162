# CI guards, sourced by tests/checks.sh with the cell list in "$@".
#   guard_originality          no cell equals a kit cell (diff/poly/li1/met1, mirrored too)
#   guard_audit                layout / LEF / netlist audits of every cell (one KLayout run)
#   guard_gmin                 every ngspice deck includes the shared options (gmin <= 1e-15)
#   guard_func_tt, _ss         truth table of every combinational cell on its R+C netlist
#   *_selftest                 each guard is shown to catch damaged copies / kit copies
#   damage_<kind>_<check>      every cell the damage applies to gets a damaged copy, which
#                              that check must reject (checks/damage_all.sh: one batch a
#                              kind, no cell chosen by date, commit or draw)
c guard_originality          "bash checks/guard_originality.sh"
c guard_originality_selftest "bash checks/guard_originality.sh --selftest"
# the committed originality report equals the build's (only make update-views writes it)
c originality_report         "bash checks/check.sh originality_report"
c fault_originality_report   "bash checks/check.sh fault_originality_report"
c guard_audit                "bash checks/guard_audit.sh"
c guard_audit_selftest       "bash checks/guard_audit.sh --selftest"
# every ngspice deck writer includes char/ngspice_options.spice (gmin <= 1e-15)
c guard_gmin                 "bash checks/guard_gmin.sh"
c guard_gmin_selftest        "bash checks/guard_gmin.sh --selftest"
# the kit's model library equals the PDK's combined one, bit for bit (mk/models.mk)
c models_equal               "bash char/slimlib_check.sh"
c models_equal_selftest      "bash char/slimlib_check.sh --selftest"
g_comb=()
for g_c in "$@"; do case $g_c in yafl__tspc*|yafl__tgl*|yafl__df*) ;; *) g_comb+=("$g_c") ;; esac; done
if [ ${#g_comb[@]} -gt 0 ]; then
    c guard_func_tt "bash checks/guard_func.sh tt"
    c guard_func_ss "bash checks/guard_func.sh ss"
fi

# ---- damaged copies: every damage kind on every cell it applies to -------
#   spacing   met1 0.07 um from a rail, cell between kit taps: Magic DRC / KLayout deck
#   contact   the only contact of an input's gate node removed: LVS / simulation
#   swap      two inputs of an asymmetric cell swapped, else an inner net cut: LVS / simulation
#   lefpin    a LEF pin's li1 shapes one site off: guard_audit / compare with the build's LEF
#   lkp       the contacts of a flop's LKP node cut: LVS / simulation
#   dclk      D and CLK swapped on a TSPC17-V1 layout: LVS / simulation
#   vddlrail  an up-shifter's VDDL pin carried onto the VPWR rail: LVS / simulation / guard_audit
#   pattern   the flops' pattern checker fed the inverted pattern
# "simulation" is the pattern test (tests/cases/pattern32.txt, tt) of a flop and the
# truth-table test (checks/guard_func.sh, tt) of every other cell.
# A cell whose damage its check misses today is a listed miss of its own (m; its row in
# reports/unmet.md), judged apart from the rest (--only / --except: every cell is still
# planted): contact_sim on nand2_4, nor2_2 and nor2_4 (input A on two or three poly
# islands: one island cut, the other fingers still switch within the levels), swap_sim on
# the tie cells (the cut gate held at 0 V by the bench's shunt: an undriven output reads as
# a driven level).  LVS catches each of them.
g_miss="contact_sim:yafl__nand2_4 contact_sim:yafl__nor2_2 contact_sim:yafl__nor2_4 swap_sim:yafl__tiehi_1 swap_sim:yafl__tielo_1"
# Order: the LVS kind of each damage first (it plants the copies), then the simulation and
# audit kinds, then the listed misses: a check that starts beside the one planting its
# damage waits for the plant on its lock, an idle slot.
g_ml=()
for g_k in spacing_magic spacing_klayout contact_lvs swap_lvs lkp_lvs dclk_lvs vddlrail_lvs \
           lefpin_audit lefpin_compare pattern contact_sim swap_sim lkp_sim dclk_sim \
           vddlrail_sim vddlrail_audit; do
    g_x=
    for g_m in $g_miss; do
        [ "${g_m%%:*}" = $g_k ] || continue
        case " $* " in *" ${g_m#*:} "*) g_x=${g_x:+$g_x,}${g_m#*:} ;; esac
    done
    c "damage_$g_k" "bash checks/damage_all.sh $g_k${g_x:+ --except $g_x}"
    for g_m in ${g_x//,/ }; do g_ml+=("damage_${g_k}_$g_m"$'\t'"bash checks/damage_all.sh $g_k --only $g_m"); done
done
for g_m in "${g_ml[@]}"; do m "${g_m%%$'\t'*}" "${g_m#*$'\t'}"; done
# a Liberty value changed on every cell: fault_char_spot (tests/checks.d/char.sh)
unset -v g_comb g_c g_k g_x g_m g_miss g_ml
