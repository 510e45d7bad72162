# Monte Carlo mismatch of the X1 flops (issue 10), not part of `all` (hours of CPU):
#   make mc          MC_N samples (default 1000) per X1 flop at tt and ss 25 C, at the
#                    clock it states there (reports/corners.md); reports/mc.md.  Chunks of 100 samples, one
#                    ngspice each (seed = chunk number), so make -jN spreads them.
# CI re-runs the first 10 samples of seed 1 per cell and corner (checks mc_<corner>_<cell>)
# and compares their failures with the report's list.
MC_N      ?= 1000
MC_CHUNK  := 100
MC_SEEDS  := $(shell seq 1 $$(( ($(MC_N) + $(MC_CHUNK) - 1) / $(MC_CHUNK) )))
MC_CELLS  := $(filter yafl__tspc17%_1,$(CELLS))
MC_SRC    := $(B)/models/sky130_slim.lib.spice checks/corner_deck.py char/ngspice_options.spice tests/cases/pattern40.txt

.PHONY: mc
mc: reports/mc.md
define MC_RUN
# the clock comes from the cell's own sweep result at the corner (what reports/corners.md
# states there), so a sample run waits for that one sweep, not for the whole table
$(B)/mc/$(1)/$(2)_$(3).res: $(B)/ext/$(1)/$(1).pex.spice $(MC_SRC) $(B)/corners/$(1)/$(2)_025.res
	@mkdir -p $$(@D); d=$$@.tmp; rm -rf $$$$d; mkdir -p $$$$d; t0=$$$$(date +%s); \
	clk=$$$$(python3 checks/corner_report.py statedres $(B)/corners/$(1)/$(2)_025.res $(2) 025) || exit 1; \
	python3 checks/corner_deck.py --mc $(MC_CHUNK) $$$$clk $(3) $$< $(1) $(2)_mm 25 0.5 \
	  tests/cases/pattern40.txt $$$$d/deck.sp $$$$d/results && OMP_NUM_THREADS=1 ngspice -b $$$$d/deck.sp >$$$$d/ngspice.log 2>&1; \
	grep -q '^E done' $$$$d/results 2>/dev/null || { tail -5 $$$$d/ngspice.log; echo "mc: $(1) $(2) seed $(3) did not finish (see $$$$d)"; exit 1; }; \
	mv $$$$d/results $$@; rm -rf $$$$d; \
	echo "[mc] $(1) $(2) seed $(3): $$$$(awk '$$$$1=="M" && $$$$3+$$$$4>0' $$@ | wc -l) of $(MC_CHUNK) failed, $$$$(( $$$$(date +%s) - t0 )) s"
endef
$(foreach c,$(MC_CELLS),$(foreach k,tt ss,$(foreach s,$(MC_SEEDS),$(eval $(call MC_RUN,$(c),$(k),$(s))))))
# reuse by content: only the cells whose committed rows are not of today's inputs are
# run (checks/mc_report.py stale); the report keeps the others' rows
MC_RUN_CELLS := $(shell MC_SEEDS=$(words $(MC_SEEDS)) python3 checks/mc_report.py stale reports/mc.md reports/corners.md $(MC_CELLS) 2>/dev/null || echo $(MC_CELLS))
reports/mc.md: $(foreach c,$(MC_RUN_CELLS),$(foreach k,tt ss,$(foreach s,$(MC_SEEDS),$(B)/mc/$(c)/$(k)_$(s).res))) checks/mc_report.py reports/corners.md
	@mkdir -p $(B)/mc; MC_SEEDS=$(words $(MC_SEEDS)) python3 checks/mc_report.py report $(B)/mc reports/mc.md reports/corners.md $(MC_CELLS) > $(B)/mc/mc.md \
	  && cp $(B)/mc/mc.md $@ && echo "[report] $@ (run: $(or $(MC_RUN_CELLS),none))"
