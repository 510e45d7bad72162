# Island synthesis (issue 13): RTL to yafl cells only (synth/island.tcl, Yosys with
# our Liberty; dfflibmap + abc).  checks/synth_check.sh proves a mapped netlist holds
# no kit cell and nothing unmapped (tests/checks.d/synth.sh).
#   make synth-aon     block/rtl/yafl_aon_ctrl.v -> build/synth/yafl_aon_ctrl.v (+ .stat)
#   make synth-async   tests/cases/synth_async.v (async reset and set registers) ->
#                      build/synth/synth_async.v: they must map onto yafl__dfrtp/dfstp
SYNTH_LIB := lib/yafl__tt_025C_0v50.lib
.PHONY: synth-aon synth-async
synth-async: $(B)/synth/synth_async.v
$(B)/synth/synth_async.v: tests/cases/synth_async.v synth/island.tcl $(SYNTH_LIB)
	@mkdir -p $(@D); YAFL_RTL=$< YAFL_TOP=synth_async YAFL_LIB=$(SYNTH_LIB) YAFL_OUT=$@.tmp \
	  yosys -q -l $(@D)/synth_async.log -c synth/island.tcl >/dev/null 2>&1 \
	  || { grep -E "ERROR|Error" $(@D)/synth_async.log | head -5; rm -f $@.tmp; exit 1; }; \
	mv $@.tmp $@; mv $@.tmp.stat $@.stat; echo "[synth] $@"
synth-aon: $(B)/synth/yafl_aon_ctrl.v
$(B)/synth/yafl_aon_ctrl.v: block/rtl/yafl_aon_ctrl.v synth/island.tcl $(SYNTH_LIB)
	@mkdir -p $(@D); YAFL_RTL=$< YAFL_TOP=yafl_aon_ctrl YAFL_LIB=$(SYNTH_LIB) YAFL_OUT=$@.tmp \
	  yosys -q -l $(@D)/yafl_aon_ctrl.log -c synth/island.tcl >/dev/null 2>&1 \
	  || { grep -E "ERROR|Error" $(@D)/yafl_aon_ctrl.log | head -5; rm -f $@.tmp; exit 1; }; \
	mv $@.tmp $@; mv $@.tmp.stat $@.stat; echo "[synth] $@"
