#!/bin/bash
# check_list.sh check | fault | wip [UNMET] | fault_wip -- the fixed list of checks.
#   check      tests/checks.list (committed; CI runs exactly it) equals the list
#              tests/checks.sh writes today for the cells of cells/ (make update-checks)
#   fault      a copy of the list with one check left out must fail `check`
#   wip [F]    every cell waiting in wip/ has a row of reports/unmet.md (or F) naming it,
#              since its checks are not in the list
#   fault_wip  a copy of reports/unmet.md without the first wip cell's name must fail `wip`,
#              naming that cell alone
# Exit 0 pass (fault_*: caught), 1 fail, 2 could not run.
set -u
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
LIST=tests/checks.list
out=build/chk/check_list_${1:-none}; rm -rf "$out"; mkdir -p "$out"
today() { bash tests/checks.sh $(cd cells && ls -d yafl__* | sort) >"$out/today" 2>"$out/today.err" \
              || { cat "$out/today.err"; echo "check_list: tests/checks.sh failed"; return 2; }; }
compare() {   # LIST
    [ -s "$1" ] || { echo "check_list: $1 missing"; return 2; }
    if cmp -s "$1" "$out/today"; then echo "check_list: $1 holds today's $(grep -vc '^#' "$1") checks"; return 0; fi
    echo "check_list: FAIL $1 differs from today's list (make update-checks; < committed, > today):"
    diff "$1" "$out/today" | grep '^[<>]' | cut -c1-160 | head -20
    return 1
}
wip() {   # UNMET
    [ -s "$1" ] || { echo "check_list: $1 missing"; return 2; }
    local bad=0 n=0 d c
    for d in wip/yafl__*; do
        [ -d "$d" ] || continue
        c=${d#wip/}; n=$((n + 1))
        if grep -qF "\`$c\`" "$1"; then echo "check_list: $c waits in wip/; its row: $(grep -F "\`$c\`" "$1" | head -1 | cut -c1-100)..."
        else echo "check_list: FAIL $c waits in wip/ (none of its checks runs) and no row of $1 names \`$c\`"; bad=1; fi
    done
    echo "check_list: $n cell(s) in wip/"
    return $bad
}
case ${1:-} in
  check) today || exit 2; compare $LIST ;;
  fault) today || exit 2
         compare $LIST >/dev/null || { echo "check_list: the committed list fails itself"; exit 2; }
         # the first check line dropped
         awk '!d && !/^#/ && NF { d = 1; next } { print }' $LIST >"$out/dropped.list"
         cmp -s $LIST "$out/dropped.list" && { echo "could not plant"; exit 2; }
         compare "$out/dropped.list"; st=$?
         [ $st = 1 ] && { echo "fault caught"; exit 0; }
         echo "fault NOT caught (exit $st)"; exit 1 ;;
  wip)   wip "${2:-reports/unmet.md}" ;;
  fault_wip)
         first=$(ls -d wip/yafl__* 2>/dev/null | sort | head -1); first=${first#wip/}
         [ -n "$first" ] || { echo "check_list: no cell in wip/: nothing to plant"; exit 2; }
         wip reports/unmet.md >/dev/null || { echo "check_list: reports/unmet.md fails wip itself"; exit 2; }
         # only that cell's name taken out of the rows: it alone must be named
         sed "s/\`$first\`/$first/g" reports/unmet.md >"$out/unmet.md"
         wip "$out/unmet.md" >"$out/wip.log"; st=$?
         cat "$out/wip.log"
         [ $st = 1 ] && [ "$(grep -c FAIL "$out/wip.log")" = 1 ] && grep -q "FAIL $first " "$out/wip.log" \
             && { echo "fault caught"; exit 0; }
         echo "fault NOT caught (exit $st)"; exit 1 ;;
  *) echo "usage: check_list.sh check | fault | wip [UNMET] | fault_wip" >&2; exit 2 ;;
esac
