# Flop family: the clocked-transistor table, counted from the flops' CDLs (never typed),
# written into build/; the clocked_report check compares it with the committed
# reports/clocked.md, which only `make update-views` rewrites
FLOP_CDLS := $(sort $(wildcard cells/yafl__tspc*/*.cdl cells/yafl__tgl*/*.cdl cells/yafl__df*/*.cdl))
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
all ci-build: $(B)/reports/clocked.md
$(B)/reports/clocked.md: $(FLOP_CDLS) checks/clocked_report.py
	@mkdir -p $(B)/reports; python3 checks/clocked_report.py $(FLOP_CDLS) $(KIT_SPICE):sky130_fd_sc_hd__dfxtp_1 > $@.tmp && mv $@.tmp $@
UPDATE_VIEWS += $(B)/reports/clocked.md:reports/clocked.md
