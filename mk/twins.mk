# Our 0.5 V logic gates beside their sky130_fd_sc_hd twins.
# checks/twin_deck.py maps each cell to its twin (yafl__X_N -> sky130_fd_sc_hd__X_N,
# isolo/isohi -> lpflow_inputiso0p/1p; a cell without a twin is named in the report),
# writes one ngspice session per corner (tt 25 C, ss 25 C, ss -40 C, all at 0.5 V)
# with a fanout-of-4 bench per gate, ours and the kit's alike, on R+C extractions.
#   make twins       build/twins/<corner>/results.txt and reports/gates_twins.md
#   make twins-ext   the kit twins' layouts extracted in place (part of ci-build: the
#                    twins_report check hashes them)
# A full run takes about 2 CPU minutes per corner.  CI re-runs a fixed set of gates
# (tests/checks.d/twins.sh, checks/twin_check.sh).
TWIN_CORNERS := tt ss ss_n40
TWIN_MAP     := $(shell python3 checks/twin_deck.py map $(CELLS) 2>/dev/null | awk '$$2 != "-"')
TWIN_OURS    := $(foreach i,$(shell seq 1 2 $(words $(TWIN_MAP))),$(word $(i),$(TWIN_MAP)))
TWIN_KIT     := $(foreach i,$(shell seq 2 2 $(words $(TWIN_MAP))),$(word $(i),$(TWIN_MAP)))
TWIN_KITMAG  := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/mag
TWIN_KITDIR  := $(B)/twins/kit
TWIN_KITNETS := $(foreach t,$(TWIN_KIT),$(TWIN_KITDIR)/$(t).pex.spice)
TWIN_SRC     := $(B)/models/sky130_slim.lib.spice checks/twin_deck.py char/ngspice_options.spice char/cellinfo.py \
                $(foreach c,$(TWIN_OURS),$(B)/ext/$(c)/$(c).pex.spice cells/$(c)/$(c).v cells/$(c)/$(c).cdl) $(TWIN_KITNETS)

.PHONY: twins twins-ext
twins: reports/gates_twins.md
twins-ext: $(TWIN_KITNETS)
ci-build: twins-ext

# the kit's layout, extracted in place with our R/C settings (as mk/char.mk does for dfxtp_1)
$(TWIN_KITDIR)/%.pex.spice: checks/extract.sh checks/extract.tcl checks/extract_steps.tcl
	@echo "[ext] $* (kit layout, in place)"; \
	bash checks/extract.sh $(TWIN_KITMAG) $* $(TWIN_KITDIR) >/dev/null

# one corner: every gate and its twin in one ngspice session
$(B)/twins/%/results.txt: $(TWIN_SRC)
	@d=$(B)/twins/$*; rm -rf $$d; mkdir -p $$d; t0=$$(date +%s); \
	python3 checks/twin_deck.py deck $* $$d $(TWIN_OURS) && \
	OMP_NUM_THREADS=1 ngspice -b $$d/deck.sp >$$d/ngspice.log 2>&1; \
	grep -q '^E done' $$d/results.txt 2>/dev/null || { tail -5 $$d/ngspice.log; echo "twins: $* did not finish (see $$d)"; exit 1; }; \
	echo "[twins] $*: $$(( $$(date +%s) - t0 )) s, $$(grep -c '^R' $$d/results.txt) benches settled, $$(grep -c '^E ' $$d/results.txt | awk '{print $$1 - 1}') without a full level"

reports/gates_twins.md: $(foreach c,$(TWIN_CORNERS),$(B)/twins/$(c)/results.txt) checks/twin_report.py \
		$(foreach c,$(TWIN_OURS),cells/$(c)/$(c).lef)
	@python3 checks/twin_report.py report $(B)/twins $(CELLS) > $(B)/twins/gates_twins.md \
	  && { cmp -s $(B)/twins/gates_twins.md $@ || { cp $(B)/twins/gates_twins.md $@; echo "[report] $@ updated"; }; }
