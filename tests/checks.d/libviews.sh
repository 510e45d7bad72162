# Merged library views (sourced by tests/checks.sh): build/lib/yafl.{lef,v,
# specify.v,cdl,gds} hold exactly the cells in cells/ and equal a merge of today's
# per-cell files, lib/yafl.lef is their committed LEF; planted faults: a cell left
# out of the merge, a cell's file changed after it (checks/libviews.sh).
c lib_views               "bash checks/libviews.sh check"
c fault_lib_views_missing "bash checks/libviews.sh fault missing"
c fault_lib_views_stale   "bash checks/libviews.sh fault stale"
