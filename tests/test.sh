#!/bin/bash
# tests/test.sh -- the kit's test command (README, .ci/run): check the tools,
# build every cell and view, then run every check (tests/run.sh).  The last
# line is always "N passed, N failed".
set -u
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
mkdir -p build/logs
# one run at a time per tree: runs share build/logs, build/results and build/chk,
# and a second run deletes the first one's results ("FAIL (no result)")
exec 9>build/.test.lock
flock -n 9 || { echo "[test] another ./tests/test.sh runs in this tree: waiting for it"; flock 9; }
export JOBS=${JOBS:-2}
t0=$(date +%s)
# the one list of figures not yet met (reports/unmet.md), printed on every run
# just before the last line
unmet() {
    echo; echo "[test] figures not yet met (reports/unmet.md):"
    if [ -r reports/unmet.md ]; then sed 's/^/  /' reports/unmet.md; else echo "  reports/unmet.md missing"; fi
}
export TEST_T0=$t0   # tests/run.sh prints the total wall time from it
# the work tree before the build: the tree_clean check proves the build wrote no file
# git sees (a missing snapshot fails that check)
bash checks/tree_clean.sh snap build/logs/tree.before || echo "[test] no snapshot of the work tree: tree_clean will fail"
# ci-build: everything but the full characterisation at every corner, which
# `make` (all) does; the char_rechar_* checks re-make a fixed set of cell:corner pairs
# and char_stamps proves every committed view was made from today's inputs
echo "[test] building the kit (make -j$JOBS ci-build)"
if ! make -s -j"$JOBS" ci-build >build/logs/build.log 2>&1; then
    tail -n 30 build/logs/build.log
    echo "build | FAIL | $(( $(date +%s) - t0 ))"
    unmet
    echo "0 passed, 1 failed"
    exit 1
fi
export TEST_BUILD_SECS=$(( $(date +%s) - t0 ))
echo "[test] build done in $TEST_BUILD_SECS s"
# the fixed list (make update-checks writes it; the check_list check proves it is today's)
list=tests/checks.list
# cells waiting in wip/ have no check in the list: each is named here, and has its row of
# reports/unmet.md (the wip_rows check)
for d in wip/yafl__*; do
    [ -d "$d" ] && echo "[test] not run: ${d#wip/} waits in wip/ (none of its checks is in $list; reports/unmet.md)"
done
# run.sh's last line ("N passed, N failed") is held back until unmet.md is printed
bash tests/run.sh $list | {
    prev=; first=1
    while IFS= read -r line; do [ $first = 1 ] || printf '%s\n' "$prev"; prev=$line; first=0; done
    unmet; printf '%s\n' "$prev"
}
exit "${PIPESTATUS[0]}"
