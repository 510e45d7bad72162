# flow/yafl.mk -- include this from an ORFS (sky130hd) config.mk to put a 0.5 V
# always-on island of YAFL cells into a 1.8 V sky130_fd_sc_hd design.
#
#   export DESIGN_NAME = ...        (and VERILOG_FILES, SDC_FILE, floorplan as usual)
#   export YAFL_ISLAND_INSTS  = u_aon.*   # the island's instances (flat names, globs)
#   export YAFL_ISLAND_CLOCKS = clkl      # SDC clocks of the island (tree of yafl
#                                         # cells); default: those reaching island cells only
#   export YAFL_ISLAND_UTIL   = 0.5       # or YAFL_ISLAND_ROWS = n
#   include /path/to/yafl/flow/yafl.mk
#
# What it does (README.md, "Use YAFL in your design", has the whole story):
# - adds the kit's merged LEF, GDS (build/lib) and tt Liberty; YAFL_CDL_FILES is the
#   merged hand CDL for LVS;
# - the island is region/group LOW, a band of full-width rows at the top of the core,
#   one empty row below it, and below that the up-shifter row (the shifters FIRM
#   side by side, their VDDL bars tied to the island grid);
# - two PDN grids: $(YAFL_VDD) 1.8 V and $(YAFL_VDDL) 0.5 V, $(YAFL_VSS) shared;
# - the 1.8 V part gets the normal flow (buffering, resizing, CTS, timing repair,
#   with kit cells only: yafl__* are dont_use for it);
# - the island gets the same steps with yafl cells only: its clock tree from
#   yafl__clkbuf_*, its repair with yafl buffers (kit cells dont_use, the 1.8 V nets
#   dont_touch during those passes);
# - dont_touch stays only on the island's cells and nets while the flow's own
#   (kit-cell) steps run, and on the up-shifters (FIRM in their row).
# The kit must be built first (`make`, or `make lib-views` for the views alone, in the
# YAFL repository: the merged GDS and CDL under build/lib).
YAFL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export YAFL_FLOW = $(YAFL_ROOT)/flow
export PLATFORM ?= sky130hd

ifneq ($(PLATFORM),sky130hd)
$(error yafl.mk: YAFL cells are for PLATFORM=sky130hd, not $(PLATFORM))
endif
# The merged views of the whole kit (make lib-views): one LEF (committed), one GDS, one CDL
YAFL_GDS := $(YAFL_ROOT)/build/lib/yafl.gds
ifeq ($(wildcard $(YAFL_GDS)),)
$(warning yafl.mk: no $(YAFL_GDS): run make (or make lib-views) in $(YAFL_ROOT) first (the GDS merge needs it))
endif
export ADDITIONAL_LEFS += $(YAFL_ROOT)/lib/yafl.lef
export ADDITIONAL_GDS  += $(YAFL_GDS)
export ADDITIONAL_LIBS += $(YAFL_ROOT)/lib/yafl__tt_025C_0v50.lib
export YAFL_CDL_FILES   = $(YAFL_ROOT)/build/lib/yafl.cdl
export YAFL_LIB_SS      = $(YAFL_ROOT)/lib/yafl__ss_025C_0v50.lib
# Two STA corners, as the sign-off times the design (limits_ss, timing_ss): tt, and
# ss for the island with the 1.8 V part at tt.  The resizer then repairs the island
# for both (at ss some gates' slews grow 6x against tt's, their limit 3x).
export CORNERS ?= tt ss
export TT_LIB_FILES = $(LIB_FILES)
export SS_LIB_FILES = $(filter-out $(YAFL_ROOT)/lib/yafl__tt_025C_0v50.lib,$(LIB_FILES)) $(YAFL_LIB_SS)

# The island, its clocks (empty: found from the netlist), its size, the supplies
export YAFL_ISLAND_INSTS  ?=
export YAFL_ISLAND_CLOCKS ?=
export YAFL_ISLAND_UTIL   ?= 0.5
export YAFL_ISLAND_ROWS   ?=
export YAFL_VDD  ?= VPWR
export YAFL_VDDL ?= VPWR_L
export YAFL_VSS  ?= VGND
export PWR_NETS_VOLTAGES = $(YAFL_VDD) 1.8 $(YAFL_VDDL) 0.5
export GND_NETS_VOLTAGES = $(YAFL_VSS) 0.0

# Island RTL (optional): YAFL_ISLAND_RTL (files, top module YAFL_ISLAND_TOP) is mapped
# onto yafl cells by synth/island.tcl and checked by checks/synth_check.sh before the
# flow's own synthesis, which never picks a yafl cell; the mapped netlist joins
# VERILOG_FILES.  Instantiate YAFL_ISLAND_TOP in your island module; leave its RTL
# out of VERILOG_FILES.
export YAFL_ISLAND_RTL ?=
export YAFL_ISLAND_TOP ?=
# cells the island synthesis leaves out (none by default: every cell's pins pass the
# router's pin access, checks/pinaccess.sh)
export YAFL_ISLAND_DONT_USE ?=
ifneq ($(strip $(YAFL_ISLAND_RTL)),)
ifeq ($(strip $(YAFL_ISLAND_TOP)),)
$(error yafl.mk: YAFL_ISLAND_RTL needs YAFL_ISLAND_TOP)
endif
# OBJECTS_DIR is not set yet here: the same path, from what is
YAFL_ISLAND_NETLIST := $(or $(WORK_HOME),.)/objects/$(PLATFORM)/$(or $(DESIGN_NICKNAME),$(DESIGN_NAME))/$(or $(FLOW_VARIANT),base)/yafl_island/$(YAFL_ISLAND_TOP).v
export VERILOG_FILES += $(YAFL_ISLAND_NETLIST)
$(YAFL_ISLAND_NETLIST): $(YAFL_ISLAND_RTL) $(YAFL_ROOT)/synth/island.tcl $(YAFL_ROOT)/lib/yafl__tt_025C_0v50.lib
	@mkdir -p $(@D)
	YAFL_RTL="$(abspath $(YAFL_ISLAND_RTL))" YAFL_TOP=$(YAFL_ISLAND_TOP) YAFL_LIB=$(YAFL_ROOT)/lib/yafl__tt_025C_0v50.lib \
	  YAFL_DONT_USE="$(YAFL_ISLAND_DONT_USE)" \
	  YAFL_OUT=$@.tmp yosys -q -l $(@D)/$(YAFL_ISLAND_TOP).log -c $(YAFL_ROOT)/synth/island.tcl >/dev/null \
	  || { echo "yafl: ISLAND SYNTHESIS ERROR: Yosys failed (see $(@D)/$(YAFL_ISLAND_TOP).log)"; exit 1; }
	bash $(YAFL_ROOT)/checks/synth_check.sh $@.tmp $(YAFL_ROOT)/lib/yafl__tt_025C_0v50.lib \
	  || { echo "yafl: ISLAND SYNTHESIS ERROR: the mapped island holds cells other than ours"; exit 1; }
	mv $@.tmp.stat $@.stat; mv $@.tmp $@
# (a rule in a design config would be ORFS' default goal: leave that to ORFS)
.DEFAULT_GOAL :=
endif

# The flow's own steps never pick a yafl cell (the island passes lift this).
export DONT_USE_CELLS += yafl__*
# improve_placement (DPO) breaks the site alignment of region members (DPL-0033).
export ENABLE_DPO = 0

# Hooks.  A PRE_/POST_ hook the design set before this include still runs, after
# ours (it is moved to YAFL_USER_<name>); later, set YAFL_USER_<name> directly.
define yafl_hook
ifneq ($$(strip $$($(1))),)
ifneq ($$(strip $$($(1))),$$(YAFL_FLOW)/scripts/$(2))
export YAFL_USER_$(1) := $$($(1))
endif
endif
export $(1) = $$(YAFL_FLOW)/scripts/$(2)
endef
$(eval $(call yafl_hook,PRE_FLOORPLAN_TCL,pre_floorplan.tcl))
$(eval $(call yafl_hook,POST_FLOORPLAN_TCL,post_floorplan.tcl))
# the tap and PDN scripts are ours (the island's rows and grid)
$(if $(filter-out $(YAFL_FLOW)/scripts/%,$(TAPCELL_TCL) $(PDN_TCL)),$(warning yafl.mk: TAPCELL_TCL/PDN_TCL of the design replaced by YAFL's))
export TAPCELL_TCL = $(YAFL_FLOW)/scripts/tapcell.tcl
export PDN_TCL     = $(YAFL_FLOW)/scripts/pdn.tcl
$(eval $(call yafl_hook,POST_PDN_TCL,post_pdn.tcl))
$(eval $(call yafl_hook,POST_RESIZE_TCL,post_resize.tcl))
$(eval $(call yafl_hook,POST_DETAIL_PLACE_TCL,post_detail_place.tcl))
$(eval $(call yafl_hook,PRE_CTS_TCL,pre_cts.tcl))
$(eval $(call yafl_hook,POST_CTS_TCL,post_cts.tcl))
$(eval $(call yafl_hook,PRE_GLOBAL_ROUTE_TCL,pre_grt.tcl))
$(eval $(call yafl_hook,POST_GLOBAL_ROUTE_TCL,post_grt.tcl))
$(eval $(call yafl_hook,PRE_FINAL_REPORT_TCL,pre_final.tcl))
