# Examples of the integration path (sourced by tests/checks.sh): each
# example design, routed through flow/yafl.mk by flow/run.sh, gets the full
# sign-off (flow/signoff.sh; the first check of a run makes it).  Variants are in
# examples/<name>/variants.txt (aon_counter/names: the supplies called
# VDD/VDDL/VSS).  wake is the second example (one shifter in its row, explicit
# die, YAFL_ISLAND_ROWS).  aon_ctrl is the always-on controller's RTL, mapped by
# the flow (YAFL_ISLAND_RTL); it also gets the ngspice run of its critical path
# at tt (path_tt; planted fault: a side input flipped in the deck), and the island
# synthesis with no flop it may use must stop the flow, and so must an island repair
# pass that resizes an up-shifter.  The other planted faults run on aon_counter/base.
for r in aon_counter/base aon_counter/names wake/base aon_ctrl/base; do
    d=${r%/*} v=${r#*/}
    for k in drc_magic drc_klayout lvs domains gls limits_tt limits_ss timing_tt timing_ss; do
        c "example_${d}_${v}_$k" "bash flow/signoff.sh $d $k $v"
    done
done
for k in fault_timing fault_domains fault_gls_vddl fault_lvs_short fault_crossing_ls fault_crossing_iso \
         fault_crossing_clock; do
    c "example_aon_counter_$k" "bash flow/signoff.sh aon_counter $k"
done
c example_aon_ctrl_fault_island_synth "bash flow/signoff.sh aon_ctrl fault_island_synth"
c example_aon_ctrl_base_path_tt "bash flow/signoff.sh aon_ctrl path_tt"
c example_aon_ctrl_fault_path "bash flow/signoff.sh aon_ctrl fault_path"
c example_aon_ctrl_fault_island_shifter "bash flow/signoff.sh aon_ctrl fault_island_shifter"
unset -v r d v k
