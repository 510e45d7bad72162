# YAFL -- build every cell and view into build/, and run the checks.
#   make            build the kit (layout, GDS, LEF, netlists, abutment layouts,
#                   characterisation at every corner, the routed blocks)
#   make ci-build   all but the characterisation (tests/test.sh builds this)
#   make test       = tests/test.sh: build, then run every check, 'N passed, N failed'
#   make check-<name>   one check by name (see `make list-checks`)
#   make lib-views  the merged views of the whole kit in build/lib (mk/libviews.mk)
#   make update-views   copy the views the build regenerated in build/ over their committed
#                   copies (each cell's LEF, lib/yafl.lef, reports/clocked.md,
#                   checks/guard_originality.md); no other target writes a tracked file
#   make update-checks  write tests/checks.list, the fixed list of checks CI runs
# make -j is safe: each cell builds in its own folder, shared layouts depend on all cells.

SHELL   := /bin/bash
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK     := sky130A
B       := build
CELLS   := $(sort $(notdir $(wildcard cells/yafl__*)))
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
GEN     := $(wildcard gen/*.tcl)
JOBS    ?= 2
export JOBS

.PHONY: all ci-build cells abut ext test list-checks clean tools update-views update-checks
# all: the whole kit, every corner's characterisation included (mk/char.mk)
# ci-build: what the checks need (tests/test.sh): all but the full characterisation,
# of which CI re-makes a rotating share (char/check.sh rotate)
all: cells abut ext
ci-build: cells abut ext

# ---- tools: fail early and clearly when a program, python3's klayout module, a PDK
# file or FLOW_HOME that the build or the checks use is missing (checks/tools.sh)
tools:
	@bash checks/tools.sh

# ---- layout, GDS and LEF of one cell (Magic + gen/*.tcl + the cell's generator call)
cells: $(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).gds)
$(B)/cells/%.gds: $(GEN) cells/%.tcl | tools
	@c=$(notdir $*); echo "[build] $$c"; mkdir -p $(B)/cells; rm -rf $(B)/cells/$$c.tmp; \
	YAFL_CELLS=$$c YAFL_OUT=$(B)/cells/$$c.tmp $(MAGIC) gen/build.tcl </dev/null >$(B)/cells/$$c.log 2>&1 \
	  || { tail -20 $(B)/cells/$$c.log; exit 1; }; \
	rm -rf $(B)/cells/$$c && mv $(B)/cells/$$c.tmp/$$c $(B)/cells/$$c && rm -rf $(B)/cells/$$c.tmp

# ---- committed views: Magic writes each LEF into build/; the lef_<cell> check compares
# the committed copy with it, and only `make update-views` copies it over, so a build
# never writes a tracked file.  Each area's mk/*.mk adds its BUILT:COMMITTED pairs to
# UPDATE_VIEWS; they are copied after the cells' LEFs, and after a second merge of the
# library views (mk/libviews.mk), which reads the committed per-cell LEFs
UPDATE_VIEWS :=
update-views: cells
	@for c in $(CELLS); do cmp -s $(B)/cells/$$c/$$c.lef cells/$$c/$$c.lef \
	  || { cp $(B)/cells/$$c/$$c.lef cells/$$c/$$c.lef; echo "[update-views] cells/$$c/$$c.lef updated"; }; done
	@$(MAKE) -s --no-print-directory $(foreach p,$(UPDATE_VIEWS),$(firstword $(subst :, ,$(p))))
	@for p in $(UPDATE_VIEWS); do s=$${p%%:*} d=$${p#*:}; cmp -s $$s $$d \
	  || { cp $$s $$d; echo "[update-views] $$d updated"; }; done

# ---- extraction: LVS netlist and R+C netlist
ext: $(foreach c,$(CELLS),$(B)/ext/$(c)/$(c).done)
.PRECIOUS: $(B)/ext/%.done
# .done marks the extraction run; the netlists keep their time when a rebuilt
# layout extracts the same (checks/extract.sh), so characterisation and the
# benches that read them are not re-run for a layout that did not change
$(B)/ext/%.done: $(B)/cells/%.gds checks/extract.sh checks/extract.tcl checks/extract_steps.tcl
	@c=$(notdir $*); echo "[ext] $$c"; \
	bash checks/extract.sh $(B)/cells/$$c $$c $(B)/ext/$$c >/dev/null && touch $@
$(B)/ext/%.pex.spice $(B)/ext/%.lvs.spice: $(B)/ext/%.done ;

# ---- abutment: each cell between taps, and one array of every cell with kit cells
abut: $(B)/abut/abut_array.gds $(foreach c,$(CELLS),$(B)/abut/$(c)__taps.gds)
$(B)/abut/abut_array.gds $(foreach c,$(CELLS),$(B)/abut/$(c)__taps.gds) &: \
		$(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).gds) checks/abut.tcl
	@echo "[abut] $(CELLS)"; mkdir -p $(B)/abut; \
	ABUT_CELLS="$(CELLS)" ABUT_PATHS="$(foreach c,$(CELLS),$(abspath $(B)/cells/$(c)))" \
	ABUT_OUT=$(abspath $(B)/abut) $(MAGIC) checks/abut.tcl </dev/null >$(B)/abut/abut.log 2>&1 \
	  || { tail -20 $(B)/abut/abut.log; exit 1; }

# ---- checks: the fixed list tests/checks.list (written by tests/checks.sh from the cells
# of cells/, committed; the check_list check fails when it differs from today's); each
# check runs alone or via tests/run.sh
list-checks:
	@cut -f1 tests/checks.list | grep -v '^#'
update-checks:
	@bash tests/checks.sh $(CELLS) >tests/checks.list.tmp && mv tests/checks.list.tmp tests/checks.list \
	  && echo "[update-checks] tests/checks.list: $$(grep -vc '^#' tests/checks.list) checks"
check-%: ci-build
	@awk -F'\t' -v n='$*' '$$1==n' tests/checks.list | grep -q . || { echo "no check $*" >&2; exit 2; }
	@bash tests/run.sh <(awk -F'\t' -v n='$*' '$$1==n' tests/checks.list)

test:
	@./tests/test.sh

clean:
	rm -rf $(B)

# ---- each area of the kit (characterisation, block, guards...) adds its rules here
-include mk/*.mk
