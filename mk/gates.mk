# Simple gates of the 0.5 V island (clkinv, clkbuf, buf, isolo, isohi).
#   make gates-report   the family checks' tables (truth table, delays, tplh/tphl,
#                       static currents, iso float test) at tt and ss, also saved
#                       in build/gates_report.txt
GATES_CELLS := $(filter yafl__clkinv_% yafl__clkbuf_% yafl__buf_% yafl__isolo_% yafl__isohi_%,$(CELLS))
.PHONY: gates-report
gates-report: ext
	@test -n "$(GATES_CELLS)" || { echo "no gate cells in cells/" >&2; exit 2; }
	@for k in func_tt func_ss float_tt float_ss; do \
	  bash checks/gates_check.sh $$k $(GATES_CELLS) || exit 1; done | tee $(B)/gates_report.txt
