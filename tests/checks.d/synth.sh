# Island synthesis (sourced by tests/checks.sh): the always-on controller's RTL
# maps onto yafl cells only (synth/island.tcl), checked by checks/synth_check.sh; and its
# planted fault: the mapped netlist with one kit cell put in must be rejected.
c synth_aon       "make -s synth-aon && bash checks/synth_check.sh build/synth/yafl_aon_ctrl.v"
c fault_synth_aon "bash checks/synth_fault.sh"
# registers with an asynchronous reset and set map onto yafl__dfrtp_* and yafl__dfstp_*
# (nothing unmapped, and both masters used: the async flops are picked, not emulated);
# while those cells wait in wip/ (no Liberty yet) there is nothing to map them onto
case " $* " in *" yafl__dfrtp_"*" yafl__dfstp_"*)
c synth_async     "make -s synth-async && bash checks/synth_check.sh build/synth/synth_async.v && grep -q '^ *yafl__dfrtp_[0-9]* ' build/synth/synth_async.v && grep -q '^ *yafl__dfstp_[0-9]* ' build/synth/synth_async.v" ;;
esac
