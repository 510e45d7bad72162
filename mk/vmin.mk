# Minimum supply (issue 11): every flop, the clock cells, buffers, isolation
# cells and up-shifters (VDDL) on their R+C extracted netlists, in 10 mV steps
# down from 0.50 V at a 10 kHz clock, at tt 25 C and ss -40 C, beside the kit's
# dfxtp_1 and gates (extracted from the kit's layout in place) in the same
# benches; and the clock ladder of every flop at 0.25-0.55 V (tt 25 C) for the
# plot.  checks/vmin.py does the runs, checks/vmin_report.py the report.
#   make vmin        reports/vmin.md and reports/vmin.svg (about 1.5 CPU hours)
# Not in `all`: CI checks the report's input stamp (vmin_report) and re-runs
# one flop's two points around its minimum (vmin_point_*, tests/checks.d/vmin.sh).
VMIN          := $(B)/vmin
VMIN_CORNERS  := tt25 ssn40
VMIN_FLOPS    := $(filter yafl__tspc% yafl__tgl% yafl__df%,$(CELLS))
VMIN_COMB     := $(filter yafl__clkinv_% yafl__clkbuf_% yafl__buf_% yafl__iso% yafl__lsup%,$(CELLS))
VMIN_KIT      := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__clkbuf_1 \
                 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputiso1p_1
VMIN_KITLEF   := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
VMIN_SRC      := checks/vmin.py checks/ctl_wrap.py checks/corner_deck.py checks/guard_func.py char/ngspice_options.spice \
                 $(B)/models/sky130_slim.lib.spice tests/cases/pattern40.txt tests/cases/vmin_kit_models.v
VMIN_PLOTV    := 0.25 0.30 0.35 0.40 0.45 0.50 0.55
vmin_net       = $(if $(filter $(CHAR_REF),$(1)),$(B)/char/ref/ext/$(1).pex.spice,$(B)/ext/$(1)/$(1).pex.spice)

.PHONY: vmin
vmin: reports/vmin.md

# the kit's gates, extracted in place like dfxtp_1 (mk/char.mk)
$(VMIN)/kit/%.pex.spice: checks/extract.sh checks/extract.tcl checks/extract_steps.tcl
	@bash checks/extract.sh $(CHAR_KITMAG) $* $(VMIN)/kit >/dev/null

define VMIN_FLOP
$(VMIN)/$(2)/$(1).res: $(call vmin_net,$(1)) $(VMIN_SRC)
	@python3 checks/vmin.py flop $(2) $$@ $(1) $$< | tail -1
endef
$(foreach c,$(VMIN_FLOPS) $(CHAR_REF),$(foreach k,$(VMIN_CORNERS),$(eval $(call VMIN_FLOP,$(c),$(k)))))

define VMIN_LADDER
$(VMIN)/ladder/$(1)_$(2).res: $(call vmin_net,$(1)) $(VMIN_SRC)
	@python3 checks/vmin.py ladder tt25 $(2) $$@ $(1) $$< && echo "[vmin ladder] $(1) $(2) V"
endef
$(foreach c,$(VMIN_FLOPS) $(CHAR_REF),$(foreach v,$(VMIN_PLOTV),$(eval $(call VMIN_LADDER,$(c),$(v)))))

VMIN_COMB_SPECS = $(foreach c,$(VMIN_COMB),$(c):$(B)/ext/$(c)/$(c).pex.spice:$(B)/cells/$(c)/$(c).lef:cells/$(c)/$(c).v) \
                  $(foreach c,$(VMIN_KIT),$(c):$(VMIN)/kit/$(c).pex.spice:$(VMIN_KITLEF):tests/cases/vmin_kit_models.v)
$(VMIN)/%/comb.res: $(foreach c,$(VMIN_COMB),$(B)/ext/$(c)/$(c).pex.spice) $(foreach c,$(VMIN_KIT),$(VMIN)/kit/$(c).pex.spice) $(VMIN_SRC)
	@python3 checks/vmin.py comb $* $@ $(VMIN_COMB_SPECS) | tail -1

VMIN_ALL := $(foreach k,$(VMIN_CORNERS),$(VMIN)/$(k)/comb.res $(foreach c,$(VMIN_FLOPS) $(CHAR_REF),$(VMIN)/$(k)/$(c).res)) \
            $(foreach c,$(VMIN_FLOPS) $(CHAR_REF),$(foreach v,$(VMIN_PLOTV),$(VMIN)/ladder/$(c)_$(v).res))
reports/vmin.md: $(VMIN_ALL) checks/vmin_report.py
	@python3 checks/vmin_report.py report $(VMIN) $(VMIN_FLOPS) $(CHAR_REF) -- $(VMIN_COMB) -- $(VMIN_KIT) >$(VMIN)/vmin.md \
	  && cp $(VMIN)/vmin.svg reports/vmin.svg && { cmp -s $(VMIN)/vmin.md $@ || { cp $(VMIN)/vmin.md $@; echo "[report] $@ updated"; }; }
