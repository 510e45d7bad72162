# Flops across corners (issue 10): the extracted pattern test of every flop at
# tt ss ff sf fs x -40 25 125 C, 0.5 V, one ngspice session per cell and corner
# (checks/corner_deck.py: 10 kHz, a binary search over the clock ladder, then the
# static-hold test).  The kit's dfxtp_1 (extracted in place, mk/char.mk) runs beside.
#   make corners     every flop whose inputs changed, at every corner; reports/corners.md
#                    (the other rows are kept: each row carries the stamp of its inputs)
# The corners_<cell> checks read the results (tests/checks.d/flops.sh).
CORNER_MODELS := tt ss ff sf fs
CORNER_TEMPS  := n40 025 125
CORNER_FLOPS  := $(filter yafl__tspc% yafl__tgl%,$(CELLS))
CORNER_REF    := $(CHAR_REF)
CORNER_SRC    := $(B)/models/sky130_slim.lib.spice checks/corner_deck.py char/ngspice_options.spice tests/cases/pattern40.txt
CORNER_ALL    := $(foreach c,$(CORNER_FLOPS) $(CORNER_REF),$(foreach m,$(CORNER_MODELS),$(foreach t,$(CORNER_TEMPS),$(B)/corners/$(c)/$(m)_$(t).res)))
corner_net     = $(if $(filter $(CORNER_REF),$(1)),$(B)/char/ref/ext/$(1).pex.spice,$(B)/ext/$(1)/$(1).pex.spice)

.PHONY: corners
# not in `all`: the full ladder of every flop takes about an hour of CPU; CI re-runs
# each corner at its target (checks corner_*) and checks the table's input stamp
corners: reports/corners.md

# one cell at one corner; written under a temporary name, renamed when complete
define CORNER_RUN
$(B)/corners/$(1)/$(2)_$(3).res: $(call corner_net,$(1)) $(CORNER_SRC)
	@mkdir -p $$(@D); d=$$(@D)/$(2)_$(3).tmp; rm -rf $$$$d; mkdir -p $$$$d; t0=$$$$(date +%s); \
	python3 checks/corner_deck.py $$< $(1) $(2) $$(subst n,-,$(3)) 0.5 tests/cases/pattern40.txt \
	  $$$$d/deck.sp $$$$d/results && OMP_NUM_THREADS=1 ngspice -b $$$$d/deck.sp >$$$$d/ngspice.log 2>&1; \
	grep -q '^E done' $$$$d/results 2>/dev/null || { tail -5 $$$$d/ngspice.log; echo "corners: $(1) $(2) $(3) did not finish (see $$$$d)"; exit 1; }; \
	mv $$$$d/results $$@; mv $$$$d/deck.sp $$@.sp; rm -rf $$$$d; \
	echo "[corners] $(1) $(2) $(3): $$$$(( $$$$(date +%s) - t0 )) s, $$$$(grep -c '^R' $$@) clocks"
endef
$(foreach c,$(CORNER_FLOPS) $(CORNER_REF),$(foreach m,$(CORNER_MODELS),$(foreach t,$(CORNER_TEMPS),$(eval $(call CORNER_RUN,$(c),$(m),$(t))))))

# reuse by content: only the cells whose committed row is not of today's inputs run
# (checks/corner_report.py stale); the report keeps the other rows
CORNER_RUN_CELLS := $(shell python3 checks/corner_report.py stale reports/corners.md $(CORNER_FLOPS) $(CORNER_REF) 2>/dev/null \
                      || echo $(CORNER_FLOPS) $(CORNER_REF))
CORNER_NEED := $(foreach c,$(CORNER_RUN_CELLS),$(foreach m,$(CORNER_MODELS),$(foreach t,$(CORNER_TEMPS),$(B)/corners/$(c)/$(m)_$(t).res)))
reports/corners.md: $(CORNER_NEED) checks/corner_report.py
	@mkdir -p $(B)/corners; python3 checks/corner_report.py report $(B)/corners reports/corners.md $(CORNER_FLOPS) $(CORNER_REF) > $(B)/corners/corners.md \
	  && { cmp -s $(B)/corners/corners.md $@ || { cp $(B)/corners/corners.md $@; echo "[report] $@ updated"; }; }
