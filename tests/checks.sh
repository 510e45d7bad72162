#!/bin/bash
# checks.sh CELL... -- print the kit's checks as "name<TAB>command" for tests/run.sh.
# Checks every cell gets are listed here; each family (flops, crossing cells,
# buffers, characterisation, block, guards) adds its own in tests/checks.d/*.sh,
# which see the cell list in "$@" and print with `c NAME COMMAND`.
set -u
c() { printf '%s\t%s\n' "$1" "$2"; }
c drc_magic_array   "bash checks/check.sh drc_magic_array"
c drc_klayout_array "bash checks/check.sh drc_klayout_array"
for cell in "$@"; do
    for k in drc_magic_taps drc_klayout_taps lvs lef; do c "${k}_$cell" "bash checks/check.sh $k $cell"; done
done
# pin access by OpenROAD's detailed router, every cell in four orientations, and the
# LEF's mcons against the GDS (checks/pinaccess.sh); each with its planted fault
c pinaccess "bash checks/pinaccess.sh check"
for k in fault_drt fault_mcon; do c "pinaccess_$k" "bash checks/pinaccess.sh $k"; done
for f in "$(dirname "$0")"/checks.d/*.sh; do
    [ -f "$f" ] && . "$f"
done
