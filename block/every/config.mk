# yafl_every: every kit cell once (issue 6 item 5).  Die 75.44 x 57.12 um; core
# 120 sites x 13 rows: rows 0-3 are 1.8 V (shifters in row 3, MX), row 4 is left
# empty between the domains, rows 5-12 the island.
export DESIGN_NAME     = yafl_every
export DESIGN_NICKNAME ?= every
export YAFL_USED := $(sort $(notdir $(wildcard $(dir $(lastword $(MAKEFILE_LIST)))../../cells/yafl__*)))
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
export VERILOG_FILES += $(YAFL_ROOT)/block/rtl/yafl_every.v
export SDC_FILE       = $(YAFL_ROOT)/block/every/constraint.sdc
export IO_CONSTRAINTS = $(YAFL_ROOT)/block/every/io.tcl
export YAFL_LS_RE     = ^yafl__lsup
export DIE_AREA  = 0 0 75.44 57.12
export CORE_AREA = 10.12 10.88 65.32 46.24
export YAFL_ISLAND_AREA = 10.12 24.48 65.32 46.24
export YAFL_ROW_GAPS    = 4
export YAFL_LS_ROW_Y    = 19.04
export PLACE_DENSITY = 0.55
