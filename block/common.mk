# block/common.mk -- settings shared by every YAFL block config (included by
# block/<design>/config.mk, which ORFS reads as DESIGN_CONFIG).
# YAFL_ROOT: the repository; YAFL_USED: the yafl cells the design instantiates.
YAFL_ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export YAFL_SCRIPTS = $(YAFL_ROOT)/block/scripts
export PLATFORM     = sky130hd

YAFL_CELLS := $(sort $(notdir $(wildcard $(YAFL_ROOT)/cells/yafl__*)))
YAFL_LIB_TT ?= $(YAFL_ROOT)/lib/yafl__tt_025C_0v50.lib
export ADDITIONAL_LEFS = $(foreach c,$(YAFL_CELLS),$(YAFL_ROOT)/cells/$(c)/$(c).lef)
export ADDITIONAL_GDS  = $(foreach c,$(YAFL_USED),$(YAFL_ROOT)/build/cells/$(c)/$(c).gds)
export ADDITIONAL_LIBS = $(YAFL_LIB_TT) $(YAFL_EXTRA_LIBS)
# Cells with no Liberty yet: synthesis takes them as black boxes from their Verilog
# model (they are instantiated by name; nothing is inferred).  STA has no arcs for
# them: block/scripts/sta.tcl refuses to give numbers while this list is not empty.
YAFL_NOLIB := $(foreach c,$(YAFL_USED),$(if $(shell grep -qs 'cell *("\?$(c)"\?)' $(ADDITIONAL_LIBS) && echo y),,$(c)))
export YAFL_NOLIB
export VERILOG_FILES += $(foreach c,$(YAFL_NOLIB),$(YAFL_ROOT)/cells/$(c)/$(c).v)
export SYNTH_BLACKBOXES += $(YAFL_NOLIB)

# Island cells by master; the up-shifters are 1.8 V row cells.
export YAFL_ISLAND_RE ?= ^yafl__
export YAFL_HIGH_RE   ?= ^yafl__lsup
export YAFL_LS_RE     ?= ^yafl__lsup_1$$

# The netlist is final: no flow buffering, sizing, CTS buffers or timing repair.
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export REMOVE_ABC_BUFFERS      = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
# improve_placement (DPO) breaks site alignment of region members (DPL-0033)
export ENABLE_DPO              = 0

export PRE_FLOORPLAN_TCL  = $(YAFL_SCRIPTS)/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(YAFL_SCRIPTS)/post_floorplan.tcl
export TAPCELL_TCL        = $(YAFL_SCRIPTS)/tapcell.tcl
export PDN_TCL            = $(YAFL_SCRIPTS)/pdn.tcl
export POST_PDN_TCL       = $(YAFL_SCRIPTS)/post_pdn.tcl
export PRE_GLOBAL_ROUTE_TCL = $(YAFL_SCRIPTS)/pre_grt.tcl
export PRE_FINAL_REPORT_TCL = $(YAFL_SCRIPTS)/pre_final.tcl
export PWR_NETS_VOLTAGES = VPWR 1.8 VPWR_L 0.5
export GND_NETS_VOLTAGES = VGND 0.0
export YAFL_M4_PITCH       ?= 27.14
export YAFL_M4_CORE_OFFSET ?= 13.57
export YAFL_M4_LOW_OFFSET  ?= 6.9
export YAFL_M4_GND_OFFSET  ?= 20.0
export PRE_CTS_TCL  = $(YAFL_SCRIPTS)/pre_cts.tcl
export POST_CTS_TCL = $(YAFL_SCRIPTS)/post_cts.tcl
