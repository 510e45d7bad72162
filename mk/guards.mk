# mk/guards.mk -- CI guards: the originality report is part of the build.
# build/guards/originality.md is regenerated whenever a cell's GDS changes; the
# originality_report check compares it with the committed checks/guard_originality.md,
# which only `make update-views` rewrites.  A copy of a kit cell does not stop the
# build: the guard_originality check fails instead.  Exit 2 (tool/input failure) does.
all ci-build: $(B)/guards/originality.md
$(B)/guards/originality.md: $(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).gds) checks/originality.py checks/guard_originality.sh
	@echo "[guards] originality report"; mkdir -p $(B)/guards; \
	bash checks/guard_originality.sh --report $@ $(CELLS) >$(B)/guards/originality.log 2>&1; \
	  st=$$?; [ $$st -le 1 ] && [ -s $@ ] || { tail -5 $(B)/guards/originality.log; exit 1; }
UPDATE_VIEWS += $(B)/guards/originality.md:checks/guard_originality.md
