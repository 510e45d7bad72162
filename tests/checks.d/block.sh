# Routed blocks (sourced by tests/checks.sh).  Each check makes its run
# first if needed (make block-<design>-<variant>, mk/block.mk); see
# block/scripts/signoff.sh for what each kind proves.
# They need OpenROAD-flow-scripts ($FLOW_HOME); without it they fail (checks/tools.sh).
# The ngspice chain (the longest block check, about 5 min on CI) is listed first, so that
# tests/run.sh (JOBS at a time) runs the other block checks beside it.
# one full chain in ngspice (our flop, tt, 0.5 V) against Icarus
c block_sr320_base_chain "bash block/scripts/signoff.sh sr320 base chain"
for r in sr320/base sr320/dfxtp every/base; do
    d=${r%/*} v=${r#*/}
    for k in drc_magic drc_klayout lvs domains; do
        c "block_${d}_${v}_$k" "bash block/scripts/signoff.sh $d $v $k"
    done
    [ "$d" = sr320 ] && c "block_${d}_${v}_gls" "bash block/scripts/signoff.sh $d $v gls"
    # no Liberty limit violated at tt or ss; the dfxtp variant is a comparison
    # whose flop has no 0.5 V limits of ours
    # and OpenSTA at every corner: fmax and hold per corner, no hold violation
    if [ "$v" = base ]; then
        for k in limits_tt limits_ss sta_corners; do c "block_${d}_${v}_$k" "bash block/scripts/signoff.sh $d $v $k"; done
    fi
done
c block_sr320_base_fault_limits "bash block/scripts/signoff.sh sr320 base fault_limits"
c block_sr320_base_fault_sta_corners "bash block/scripts/signoff.sh sr320 base fault_sta_corners"
# planted faults: each sign-off check must reject a damaged copy (on the run that routes)
for k in fault_drc_magic fault_drc_klayout fault_lvs_short fault_lvs_ref fault_domains \
         fault_gls_vddl fault_gls_pattern fault_chain_check; do
    c "block_sr320_dfxtp_$k" "bash block/scripts/signoff.sh sr320 dfxtp $k"
done
unset -v r d v k
