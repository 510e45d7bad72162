#!/bin/bash
# tree_clean.sh snap FILE | check FILE | fault -- the build writes no tracked file.
#   snap FILE    write the state of the work tree (git status of tracked and untracked
#                files, the content of every change) to FILE; tests/test.sh takes it
#                before the build
#   check FILE   the work tree is as FILE says: the build (and the checks before this
#                one) changed, added or removed no file git sees
#   fault        a scratch worktree of HEAD with one character of a tracked file changed
#                after its snapshot must fail `check` (exit 0 = caught)
# Exit 0 pass, 1 the tree changed (or the fault was missed), 2 could not run (no git, no
# snapshot, not a work tree).
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
state() {   # DIR: the tree's state on stdout
    local d=$1
    git -C "$d" rev-parse --is-inside-work-tree >/dev/null 2>&1 || { echo "tree_clean: $d is not a git work tree" >&2; return 2; }
    set -o pipefail
    {
        echo "# git status"
        git -C "$d" status --porcelain=v1 --untracked-files=all || return 2
        echo "# changes to tracked files"
        git -C "$d" diff HEAD --binary | sha256sum || return 2
        echo "# untracked files"
        (cd "$d" && git ls-files --others --exclude-standard -z | xargs -0 -r sha256sum) || return 2
    }
}
compare() {   # SNAPSHOT DIR
    [ -s "$1" ] || { echo "tree_clean: no snapshot $1 (tests/test.sh takes it before the build)"; return 2; }
    local now; now=$(state "$2") || return 2
    if [ "$now" = "$(cat "$1")" ]; then echo "tree_clean: no file git sees changed since the snapshot"; return 0; fi
    echo "tree_clean: FAIL the work tree changed since the snapshot $1 (a build rule wrote a tracked file?):"
    diff <(cat "$1") <(echo "$now") | grep '^[<>]' | head -20
    return 1
}
case ${1:-} in
  snap)  f=${2:?usage: tree_clean.sh snap FILE}; mkdir -p "$(dirname "$f")"
         state "$root" >"$f.tmp" && mv "$f.tmp" "$f" ;;
  check) compare "${2:?usage: tree_clean.sh check FILE}" "$root" ;;
  fault) out=$root/build/chk/tree_clean_fault
         git -C "$root" worktree remove --force "$out/tree" >/dev/null 2>&1; rm -rf "$out"; mkdir -p "$out"
         git -C "$root" worktree add --detach "$out/tree" HEAD >"$out/worktree.log" 2>&1 || { cat "$out/worktree.log"; exit 2; }
         trap 'git -C "$root" worktree remove --force "$out/tree" >/dev/null 2>&1' EXIT
         state "$out/tree" >"$out/before" || exit 2
         f=$(git -C "$out/tree" ls-files README.md)
         [ -n "$f" ] || { echo "tree_clean: no README.md tracked"; exit 2; }
         sed -i '1s/^./x/' "$out/tree/$f"
         compare "$out/before" "$out/tree"; st=$?
         case $st in
           1) echo "fault caught: one changed character of a tracked file"; exit 0 ;;
           0) echo "fault NOT caught: a changed tracked file passes"; exit 1 ;;
           *) echo "tree_clean: could not run on the scratch worktree"; exit 2 ;;
         esac ;;
  *) echo "usage: tree_clean.sh snap FILE | check FILE | fault" >&2; exit 2 ;;
esac
