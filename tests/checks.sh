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
for f in "$(dirname "$0")"/checks.d/*.sh; do
    [ -f "$f" ] && . "$f"
done
