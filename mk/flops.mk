# Flop family: the clocked-transistor table, counted from the hand CDLs (never typed).
FLOP_CDLS := $(sort $(wildcard cells/yafl__tspc*/*.cdl cells/yafl__tgl*/*.cdl cells/yafl__df*/*.cdl))
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
all ci-build: reports/clocked.md
reports/clocked.md: $(FLOP_CDLS) checks/clocked_report.py
	@mkdir -p reports; python3 checks/clocked_report.py $(FLOP_CDLS) $(KIT_SPICE):sky130_fd_sc_hd__dfxtp_1 > $@.tmp \
	  && { cmp -s $@.tmp $@ && rm $@.tmp || { mv $@.tmp $@; echo "[report] $@ updated"; }; }
