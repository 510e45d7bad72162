#!/bin/bash
# checks.sh CELL... -- print the kit's checks as "name<TAB>command" for tests/run.sh.
# `make update-checks` writes its output for the cells of cells/ into tests/checks.list,
# the fixed list that CI runs (the check_list check compares the two).  Nothing here
# depends on the date, the commit or a draw: the same tree gives the same list.
# Checks every cell gets are listed here; each family (flops, crossing cells,
# buffers, characterisation, block, guards) adds its own in tests/checks.d/*.sh,
# which see the cell list in "$@" and print with `c NAME COMMAND` (`m NAME COMMAND`:
# a listed miss, whose row of reports/unmet.md names the check).
set -u
c() { printf '%s\t%s\n' "$1" "$2"; }
m() { printf '%s\tmiss\t%s\n' "$1" "$2"; }
# the harness itself: the list is today's, the build wrote no tracked file, every cell
# waiting in wip/ has its row of reports/unmet.md; each with its planted fault
c check_list       "bash checks/check_list.sh check"
c fault_check_list "bash checks/check_list.sh fault"
c tree_clean       "bash checks/tree_clean.sh check build/logs/tree.before"
c fault_tree_clean "bash checks/tree_clean.sh fault"
# the clean reference of the damage checks' simulations (checks/damage_all.sh clean_ref):
# listed first so that the damage_*_sim checks of tests/checks.d/guards.sh find it made
c damage_clean_ref "bash checks/damage_all.sh clean_ref"
if ls -d "$(dirname "$0")"/../wip/yafl__* >/dev/null 2>&1; then
    c wip_rows       "bash checks/check_list.sh wip"
    c fault_wip_rows "bash checks/check_list.sh fault_wip"
fi
c drc_magic_array   "bash checks/check.sh drc_magic_array"
c drc_klayout_array "bash checks/check.sh drc_klayout_array"
# each cell between two kit taps: all cells in one layout (regions 20 um apart), one DRC
# run a deck, each cell's region free of errors (checks/damage_all.sh taps_*; one run per
# cell cost 54 times the deck's start-up); planted: the first cell's layout with a met1
# spacing fault in a scratch tree, named alone beside a clean one
for k in magic klayout; do
    c "drc_${k}_taps" "bash checks/damage_all.sh taps_$k"
    c "fault_drc_${k}_taps" "bash checks/check.sh fault_taps_$k"
done
for cell in "$@"; do
    for k in lvs lef; do c "${k}_$cell" "bash checks/check.sh $k $cell"; done
done
# a committed LEF with one character changed fails its compare (every cell)
c fault_lef "bash checks/check.sh fault_lef"
# pin access by OpenROAD's detailed router, every cell in four orientations, and the
# LEF's mcons against the GDS (checks/pinaccess.sh); each with its planted fault
c pinaccess "bash checks/pinaccess.sh check"
for k in fault_drt fault_mcon; do c "pinaccess_$k" "bash checks/pinaccess.sh $k"; done
for f in "$(dirname "$0")"/checks.d/*.sh; do
    [ -f "$f" ] && . "$f"
done
