# Examples of the integration path (issue 14): ORFS on examples/<name>/config.mk,
# which includes flow/yafl.mk.
#   make example                      every example
#   make example-<name>-<variant>     one run, e.g. make example-aon_counter-base
# A run is build/examples/<name>/<variant>/flow.status ("ok" or "failed at <stage>")
# plus times.txt and env.sh; flow/signoff.sh and tests/checks.d/example.sh read them.
# flow/run.sh runs ORFS serially (see block/README.md: "ORFS is run serially").
EXAMPLE_RUNS := aon_counter/base aon_counter/names wake/base aon_ctrl/base
EXAMPLE_SRC  := $(wildcard flow/*.mk flow/run.sh flow/scripts/*) $(wildcard lib/*.lib)
all ci-build: example
.PHONY: example $(foreach r,$(EXAMPLE_RUNS),example-$(subst /,-,$(r)))
example: $(foreach r,$(EXAMPLE_RUNS),$(B)/examples/$(r)/flow.status)
$(foreach r,$(EXAMPLE_RUNS),$(eval example-$(subst /,-,$(r)): $(B)/examples/$(r)/flow.status))
# a run reads the kit through flow/yafl.mk's merged views, and its own example folder only
# (second expansion: $$* is <name>/<variant>, the folder is the part before the /)
.SECONDEXPANSION:
$(B)/examples/%/flow.status: $(EXAMPLE_SRC) lib/yafl.lef $(B)/lib/yafl.gds $(B)/lib/yafl.cdl \
		$$(filter-out %/tb.v,$$(wildcard examples/$$(firstword $$(subst /, ,$$*))/*))
	@r=$*; d=$${r%%/*}; v=$${r#*/}; echo "[example] $$d/$$v (ORFS, NUM_CORES=$${NUM_CORES:-2})"; \
	mkdir -p $(@D); \
	if bash flow/run.sh examples/$$d/config.mk $$v >$(@D)/flow.out 2>&1; then echo ok >$@.tmp; \
	else sed -n 's/^run.sh: .* failed at \([a-z]*\).*/failed at \1/p' $(@D)/flow.out >$@.tmp; \
	     [ -s $@.tmp ] || echo "failed (see $(@D)/flow.out)" >$@.tmp; fi; \
	mv $@.tmp $@; echo "[example] $$d/$$v: $$(cat $@)"; cat $(@D)/times.txt 2>/dev/null | tail -1
# aon_ctrl's island is RTL that the flow maps onto yafl cells (YAFL_ISLAND_RTL)
$(B)/examples/aon_ctrl/base/flow.status: block/rtl/yafl_aon_ctrl.v synth/island.tcl checks/synth_check.sh
# reports/aon_ctrl.md: sign-off, cells, area and the island clock at tt and ss
.PHONY: example-report-aon_ctrl
example-report-aon_ctrl: $(B)/examples/aon_ctrl/base/flow.status
	@bash flow/report.sh aon_ctrl clkl
