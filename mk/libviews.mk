# Merged library views: one file per view of the whole kit, from the
# per-cell files, in a minute or two (no characterisation; the Liberty files are
# the committed lib/*.lib).
#   make lib-views   build/lib/yafl.{lef,v,specify.v,cdl,gds}; lib/yafl.lef is the
#                    committed copy of the LEF (the GDS stays in build/), which the
#                    lib_views check compares and only `make update-views` rewrites
LIBV       := $(B)/lib
LIBV_FILES := $(addprefix $(LIBV)/yafl.,lef v specify.v cdl gds)

.PHONY: lib-views
all ci-build: lib-views
lib-views: $(LIBV_FILES)

$(LIBV_FILES) &: checks/libviews.sh $(foreach c,$(CELLS),$(addprefix cells/$(c)/$(c).,lef v specify.v cdl) $(B)/cells/$(c)/$(c).gds)
	@echo "[lib-views] $(LIBV)"; bash checks/libviews.sh merge $(LIBV)
UPDATE_VIEWS += $(LIBV)/yafl.lef:lib/yafl.lef
