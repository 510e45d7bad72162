# Characterisation (issue 5): ngspice benches on the R+C extracted netlists,
# Liberty per corner, Verilog specify views, datasheets, the report beside
# sky130_fd_sc_hd__dfxtp_1.  Everything is written under build/char/;
# `make char-update` copies the committed views into the repo, and the
# char_regen check compares the committed copies with the regenerated ones.
#
#   make char            every cell at every corner (one ngspice per cell and corner)
#   make char-update     copy lib/*.lib, cells/*/datasheet.md, cells/*/*.specify.v,
#                        reports/char_compare.md from build/char/views/
#   make char-times      wall time per cell and corner (build/char/times.md)

# every corner of char/plan.py (tt and ss are tt_025C_0v50 and ss_025C_0v50);
# the kit's dfxtp_1 runs beside the flops at the two 25 C corners only
CHAR_CORNERS := tt ss ss_n40C ss_125C ff_n40C ff_125C
CHAR_REFCORNERS := tt ss
# what a simulation depends on (views.py, render.py, liberty.py only re-write views)
CHAR_SRC     := $(B)/models/sky130_slim.lib.spice char/ngspice_options.spice char/char.py char/bench.py char/cellinfo.py char/plan.py $(wildcard char/benches/*.ctl)
CHAR_LIBSRC  := char/results.py char/liberty.py char/stamp.py
CHAR         := $(B)/char
CHAR_KITMAG  := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/mag
CHAR_KITSP   := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CHAR_REF     := sky130_fd_sc_hd__dfxtp_1
CHAR_LIBNAME  = $(CHAR_LIB_$(1))
CHAR_LIB_tt      := yafl__tt_025C_0v50
CHAR_LIB_ss      := yafl__ss_025C_0v50
CHAR_LIB_ss_n40C := yafl__ss_n40C_0v45
CHAR_LIB_ss_125C := yafl__ss_125C_0v45
CHAR_LIB_ff_n40C := yafl__ff_n40C_0v55
CHAR_LIB_ff_125C := yafl__ff_125C_0v55
CHAR_VIEWS   := $(CHAR)/views/.done

.PHONY: char char-update char-times
all: char
# the corner checks run dfxtp_1's extraction beside the flops (mk/corners.mk)
ci-build: $(CHAR)/ref/ext/$(CHAR_REF).pex.spice
char: $(foreach c,$(CHAR_CORNERS),$(CHAR)/$(c)/$(call CHAR_LIBNAME,$(c)).lib) \
      $(foreach c,$(CHAR_REFCORNERS),$(CHAR)/$(c)/$(CHAR_REF).lib) $(CHAR_VIEWS)

# one cell at one corner: results.json (ngspice on the extracted netlist)
define CHAR_CELL
$(CHAR)/$(1)/$(2)/results.json: $(B)/ext/$(2)/$(2).pex.spice cells/$(2)/$(2).cdl cells/$(2)/$(2).v $(CHAR_SRC)
	@mkdir -p $(CHAR)/$(1); python3 char/char.py run $(1) $(CHAR)/$(1)/$(2) $(2) >$(CHAR)/$(1)/$(2).out 2>&1; \
	  rc=$$$$?; cat $(CHAR)/$(1)/$(2).out; \
	  if [ $$$$rc = 1 ]; then echo "[char $(1)] $(2): not characterised at this corner (recorded in the Liberty file; reports/unmet.md)"; \
	  elif [ $$$$rc != 0 ]; then rm -f $$@; exit 1; fi
endef
# tie cells (no input, no arc): their leakage and constant, char/tie.py
define CHAR_TIE
$(CHAR)/$(1)/$(2)/results.json: $(B)/ext/$(2)/$(2).pex.spice cells/$(2)/$(2).cdl cells/$(2)/$(2).v $(CHAR_SRC) char/tie.py
	@mkdir -p $(CHAR)/$(1); python3 char/tie.py run $(1) $(CHAR)/$(1)/$(2) $(2)
endef
CHAR_TIES := $(filter yafl__tie%,$(CELLS))
$(foreach c,$(CHAR_CORNERS),$(foreach x,$(filter-out $(CHAR_TIES),$(CELLS)),$(eval $(call CHAR_CELL,$(c),$(x)))))
$(foreach c,$(CHAR_CORNERS),$(foreach x,$(CHAR_TIES),$(eval $(call CHAR_TIE,$(c),$(x)))))

# the kit's dfxtp_1: extracted with our R/C settings from the kit's mag, read in place
$(CHAR)/ref/ext/$(CHAR_REF).pex.spice: checks/extract.sh checks/extract.tcl checks/extract_steps.tcl
	@echo "[ext] $(CHAR_REF) (kit layout, in place)"; \
	bash checks/extract.sh $(CHAR_KITMAG) $(CHAR_REF) $(CHAR)/ref/ext >/dev/null
define CHAR_REFCELL
$(CHAR)/$(1)/dfxtp_pex/results.json: $(CHAR)/ref/ext/$(CHAR_REF).pex.spice $(CHAR_SRC)
	@mkdir -p $(CHAR)/$(1); python3 char/char.py run $(1) $(CHAR)/$(1)/dfxtp_pex \
	  $(CHAR_REF)=$(abspath $(CHAR)/ref/ext/$(CHAR_REF).pex.spice)@dfxtp_pex >$(CHAR)/$(1)/dfxtp_pex.out 2>&1 \
	  || { cat $(CHAR)/$(1)/dfxtp_pex.out; rm -f $$@; exit 1; }; cat $(CHAR)/$(1)/dfxtp_pex.out
$(CHAR)/$(1)/dfxtp_sch/results.json: $(CHAR_SRC)
	@mkdir -p $(CHAR)/$(1); python3 char/char.py run $(1) $(CHAR)/$(1)/dfxtp_sch \
	  $(CHAR_REF)=$(CHAR_KITSP)@dfxtp_sch --ref-only >$(CHAR)/$(1)/dfxtp_sch.out 2>&1 \
	  || { cat $(CHAR)/$(1)/dfxtp_sch.out; rm -f $$@; exit 1; }; cat $(CHAR)/$(1)/dfxtp_sch.out
# Liberty of every kit cell, and dfxtp_1's (comparison only, never committed)
$(CHAR)/$(1)/$(call CHAR_LIBNAME,$(1)).lib: $(foreach x,$(CELLS),$(CHAR)/$(1)/$(x)/results.json) $(CHAR_LIBSRC)
	@python3 char/char.py lib $(1) $$@ $$(filter %.json,$$^)
$(CHAR)/$(1)/$(CHAR_REF).lib: $(CHAR)/$(1)/dfxtp_pex/results.json $(CHAR_LIBSRC)
	@python3 char/char.py lib $(1) $$@ $$(filter %.json,$$^)
endef
$(foreach c,$(CHAR_CORNERS),$(eval $(call CHAR_REFCELL,$(c))))
# (the rules exist at every corner; `char` asks for dfxtp_1 at CHAR_REFCORNERS only)

# layout pictures for the datasheets (KLayout, build time only)
$(CHAR)/img/.done: $(foreach x,$(CELLS),$(B)/cells/$(x)/$(x).gds) char/render.py
	@mkdir -p $(CHAR)/img; klayout -b -r char/render.py -rd out=$(CHAR)/img \
	  -rd cells="$(foreach x,$(CELLS),$(B)/cells/$(x)/$(x).gds)" >$(CHAR)/img/render.log 2>&1 \
	  || { tail -5 $(CHAR)/img/render.log; exit 1; }; touch $@

# committed views, regenerated: Liberty, specify, datasheets, comparison report
$(CHAR_VIEWS): $(foreach c,$(CHAR_CORNERS),$(CHAR)/$(c)/$(call CHAR_LIBNAME,$(c)).lib) \
	  $(foreach c,$(CHAR_REFCORNERS),$(CHAR)/$(c)/dfxtp_pex/results.json $(CHAR)/$(c)/dfxtp_sch/results.json) $(CHAR)/img/.done \
	  char/views.py $(CHAR_LIBSRC) checks/clocked_report.py
	@python3 char/views.py $(CHAR) $(CHAR)/views $(CHAR_CORNERS) && touch $@

char-update: char
	@python3 char/views.py --update $(CHAR)/views

char-times: char
	@python3 char/views.py --times $(CHAR) $(CHAR_CORNERS)
