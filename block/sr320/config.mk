# yafl_sr320: 16 chains x 20 flops in a 0.5 V island band, 16 up-shifters in the
# 1.8 V row below it.  Die 172.04 x 152.32 um; core 330 sites x 48 rows (the
# 26-site yafl__tspc17v1_1 fills 72 % of a 270-site island: above PLACE_DENSITY);
# rows 0-3 are 1.8 V (up-shifters in row 3, MX), row 4 is left empty between
# the domains, rows 5-47 the island.
export DESIGN_NAME     = yafl_sr320
export DESIGN_NICKNAME ?= sr320
export YAFL_USED = yafl__tspc17v1_1 yafl__clkbuf_8 yafl__clkbuf_4 yafl__lsup_1
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
export VERILOG_FILES += $(YAFL_ROOT)/block/rtl/yafl_sr320.v
export SDC_FILE       = $(YAFL_ROOT)/block/sr320/constraint.sdc
export IO_CONSTRAINTS = $(YAFL_ROOT)/block/sr320/io.tcl
export DIE_AREA  = 0 0 172.04 152.32
export CORE_AREA = 10.12 10.88 161.92 141.44
export YAFL_ISLAND_AREA = 10.12 24.48 161.92 141.44
export YAFL_ROW_GAPS    = 4
export YAFL_LS_ROW_Y    = 19.04
export PLACE_DENSITY = 0.65
# Comparison build (issue 6 item 6): YAFL_FLOP=sky130_fd_sc_hd__dfxtp_1 puts the
# kit flop in place of ours, in the same island (run it as FLOW_VARIANT=dfxtp).
ifneq ($(YAFL_FLOP),)
export VERILOG_DEFINES += -DYAFL_FLOP=$(YAFL_FLOP)
export YAFL_ISLAND_RE = ^(yafl__|$(YAFL_FLOP)$$)
endif
