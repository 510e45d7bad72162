#!/usr/bin/env bash
# tests/run.sh LIST  -- run the named checks in LIST (tests/checks.sh writes it)
#
# LIST lines (tab-separated; blank lines and lines starting with # ignored):
#   name<TAB>command                 passes if command exits 0
#   name<TAB>xfail<TAB>command       planted fault: passes only if command
#                                    exits non-zero (126/127 = command not
#                                    found/not executable, and signals, still
#                                    count as failed: that is a broken check,
#                                    not a detected fault)
#   name<TAB>miss<TAB>command        listed miss: a case the kit fails today, with
#                                    its row in reports/unmet.md (the row must name
#                                    the check).  Exit 1 (the verdict) is printed
#                                    as a miss and counted apart, not as failed;
#                                    exit 0 fails (the miss is gone: remove its
#                                    row and make it a plain check), and so does
#                                    any other exit (the check could not run)
#   A command that exits 77 reports "skipped" (no result).  A skipped check, or
#   one that leaves no result at all (killed, timed out, runner error), is a
#   failure under CI=true; outside CI a skip is listed and counted apart.
# Commands run with bash from the repo root.  Up to JOBS (default 2) run at
# once; CHECK_TIMEOUT (seconds, default none) kills a check that runs longer.
# Logs: build/logs/<name>.log.  A check that leaves no result counts as failed.
# Output: tail of each failing log, a table "check | result | seconds", the
# wall time of the checks (and of the whole test when tests/test.sh exports
# TEST_T0, its start in epoch seconds), and as the very last line
# "N passed, N failed".  Exit 1 if any failed.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 2
list=${1:?usage: tests/run.sh LIST (see tests/checks.sh)}
jobs=${JOBS:-2}
tail_lines=${TAIL_LINES:-25}
[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "run.sh: JOBS must be a positive integer" >&2; exit 2; }
[[ -r $list ]] || { echo "run.sh: cannot read $list" >&2; exit 2; }

logs=build/logs
res=build/results
mkdir -p "$logs" "$res"
export OMP_NUM_THREADS=1   # parallel ngspice runs stay single-threaded

names=() cmds=() kinds=()
declare -A seen=()
lineno=0
while IFS= read -r line || [[ -n $line ]]; do
    lineno=$((lineno + 1))
    [[ -z ${line//[[:space:]]/} || $line == \#* ]] && continue
    [[ $line == *$'\t'* ]] || { echo "run.sh: $list:$lineno: no TAB after name" >&2; exit 2; }
    name=${line%%$'\t'*}
    rest=${line#*$'\t'}
    kind=pass
    if [[ $rest == xfail$'\t'* ]]; then kind=xfail; rest=${rest#xfail$'\t'}
    elif [[ $rest == miss$'\t'* ]]; then kind=miss; rest=${rest#miss$'\t'}
        grep -qF "\`$name\`" reports/unmet.md 2>/dev/null \
            || { echo "run.sh: $list:$lineno: listed miss '$name' has no row in reports/unmet.md naming \`$name\`" >&2; exit 2; }
    fi
    [[ $name =~ ^[A-Za-z0-9_.+-]+$ ]] || { echo "run.sh: $list:$lineno: bad check name '$name'" >&2; exit 2; }
    [[ -z ${seen[$name]+x} ]] || { echo "run.sh: $list:$lineno: duplicate check name '$name'" >&2; exit 2; }
    [[ -n ${rest//[[:space:]]/} ]] || { echo "run.sh: $list:$lineno: empty command" >&2; exit 2; }
    seen[$name]=1
    names+=("$name") cmds+=("$rest") kinds+=("$kind")
done < "$list"
(( ${#names[@]} )) || { echo "run.sh: no checks in $list" >&2; exit 2; }

now() { date +%s.%N; }
ci=false; [[ ${CI:-} == true ]] && ci=true
t_start=$(now)

run_one() {  # index
    local i=$1 name=${names[$1]} log=$logs/${names[$1]}.log t0 t1 rc
    rm -f "$res/$name.res"
    t0=$(now)
    {
        echo "# check: $name (${kinds[$i]})"
        echo "# command: ${cmds[$i]}"
        echo "# started: $(date -Is)"
        if [[ -n ${CHECK_TIMEOUT:-} ]]; then
            timeout -k 10 "$CHECK_TIMEOUT" bash -c "${cmds[$i]}"
        else
            bash -c "${cmds[$i]}"
        fi
        rc=$?
        echo "# exit status: $rc"
    } > "$log" 2>&1 < /dev/null
    t1=$(now)
    printf '%s %s\n' "$rc" "$(awk -v a="$t0" -v b="$t1" 'BEGIN{printf "%.1f", b-a}')" > "$res/$name.res.tmp" &&
        mv "$res/$name.res.tmp" "$res/$name.res"
}

for name in "${names[@]}"; do rm -f "$res/$name.res"; done
# the list's hash: two runs with the same hash ran the same checks with the same commands
echo "run.sh: ${#names[@]} checks from $list, JOBS=$jobs"
echo "run.sh: check list sha256 $(sha256sum < "$list" | cut -c1-16)"
running=0
for i in "${!names[@]}"; do
    while (( running >= jobs )); do wait -n; running=$((running - 1)); done
    run_one "$i" &
    running=$((running + 1))
done
wait

pass=0 fail=0 skip=0 miss=0 rows=()
for i in "${!names[@]}"; do
    name=${names[$i]} kind=${kinds[$i]}
    rc='' secs='-'
    [[ -r $res/$name.res ]] && read -r rc secs < "$res/$name.res"
    if [[ -z $rc ]]; then
        result="FAIL (no result)"
    elif (( rc == 77 )); then
        if $ci; then result="FAIL (skipped under CI=true)"; else result="skip (no result)"; fi
    elif [[ $kind == miss ]]; then
        if (( rc == 1 )); then result="miss (listed, exit 1)"
        elif (( rc == 0 )); then result="FAIL (listed miss passes)"
        else result="FAIL (miss: could not run, exit $rc)"; fi
    elif [[ $kind == xfail ]]; then
        if (( rc == 0 )); then result="FAIL (xfail: command passed)"
        elif (( rc == 126 || rc == 127 || rc > 128 )); then result="FAIL (xfail: broken, exit $rc)"
        else result="pass (xfail, exit $rc)"; fi
    else
        if (( rc == 0 )); then result="pass"; else result="FAIL (exit $rc)"; fi
    fi
    if [[ $result == pass* ]]; then
        pass=$((pass + 1))
    elif [[ $result == skip* ]]; then
        skip=$((skip + 1))
    elif [[ $result == miss* ]]; then
        miss=$((miss + 1))
        echo
        echo "==== $name: listed miss (reports/unmet.md) -- last 5 lines of $logs/$name.log"
        tail -n 5 "$logs/$name.log" 2>/dev/null || echo "(no log)"
    else
        fail=$((fail + 1))
        echo
        echo "==== $name: $result -- last $tail_lines lines of $logs/$name.log"
        tail -n "$tail_lines" "$logs/$name.log" 2>/dev/null || echo "(no log)"
    fi
    rows+=("$name|$result|$secs")
done

w=5
for name in "${names[@]}"; do (( ${#name} > w )) && w=${#name}; done
echo
printf "%-${w}s | %-30s | %s\n" check result seconds
printf "%-${w}s-+-%-30s-+-%s\n" "$(printf '%*s' "$w" '' | tr ' ' -)" "$(printf '%30s' '' | tr ' ' -)" -------
for r in "${rows[@]}"; do
    IFS='|' read -r n rs s <<< "$r"
    printf "%-${w}s | %-30s | %7s\n" "$n" "$rs" "$s"
done
t_end=$(now)
awk -v a="$t_start" -v b="$t_end" -v n="${#names[@]}" -v j="$jobs" \
    'BEGIN { printf "wall time: checks %.1f s (%d checks, JOBS=%d)\n", b - a, n, j }'
[[ -n ${TEST_T0:-} ]] && awk -v a="$TEST_T0" -v b="$t_end" -v s="${TEST_BUILD_SECS:-?}" \
    'BEGIN { printf "wall time: total %.1f s (build %s s + checks), budget 3600 s\n", b - a, s }'
(( skip == 0 )) || echo "$skip skipped (no result; a failure under CI=true)"
(( miss == 0 )) || echo "$miss listed misses (failing as their rows of reports/unmet.md say; not counted as failed)"
echo "$pass passed, $fail failed"
(( fail == 0 ))
