# mk/crossing.mk -- crossing family (up-shifters yafl__lsup_*, yafl__lsupen_*).
# The cells build through the kit's rules (cells/<cell>/<cell>.tcl); this adds
#   make crossing-table   run the extracted benches (tt, ss) of every shifter and
#                         print their figures as one table (build/crossing/table.md)
.PHONY: crossing-table
crossing-table: all
	@bash tests/checks.sh $(CELLS) | awk -F'\t' '$$1 ~ /^crossing_pex_/' > $(B)/crossing-pex.list
	@bash tests/run.sh $(B)/crossing-pex.list >/dev/null || true
	@mkdir -p $(B)/crossing && bash checks/crossing_table.sh $(B)/chk > $(B)/crossing/table.md && cat $(B)/crossing/table.md
