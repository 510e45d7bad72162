#!/bin/bash
# tests/test.sh -- the kit's test command (README, .ci/run): check the tools,
# build every cell and view, then run every check (tests/run.sh).  The last
# line is always "N passed, N failed".
set -u
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
mkdir -p build/logs
export JOBS=${JOBS:-2}
t0=$(date +%s)
echo "[test] building the kit (make -j$JOBS all)"
if ! make -s -j"$JOBS" all >build/logs/build.log 2>&1; then
    tail -n 30 build/logs/build.log
    echo "build | FAIL | $(( $(date +%s) - t0 ))"
    echo "0 passed, 1 failed"
    exit 1
fi
echo "[test] build done in $(( $(date +%s) - t0 )) s"
cells=$(cd cells && ls -d yafl__* | sort)
bash tests/run.sh <(bash tests/checks.sh $cells)
