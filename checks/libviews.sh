#!/bin/bash
# libviews.sh -- the merged library views: one file per view of the whole kit,
# made from the per-cell files (`make lib-views`, mk/libviews.mk).
#   merge OUT [CELL...]   OUT/yafl.lef, yafl.v (functional models), yafl.specify.v (timing
#                         views), yafl.cdl (hand CDLs), yafl.gds (layout), from
#                         cells/<c>/<c>.{lef,v,specify.v,cdl} and build/cells/<c>/<c>.gds;
#                         default: every cells/yafl__*
#   check [DIR]           every view in DIR (default build/lib) holds exactly the cells in
#                         cells/, equals a fresh merge of today's per-cell files, and
#                         lib/yafl.lef (the committed copy) equals DIR/yafl.lef; OpenROAD
#                         reads the LEF and Icarus compiles both Verilog files
#   fault missing|stale   planted faults, each must fail `check` (exit 0 = caught):
#                         missing: a merge with the first cell of each family (flops,
#                         crossing cells, buffers, other gates) left out; `check` must
#                         name each of them;
#                         stale: a merge, then the first cell's CDL changed after it
# Exit 0 pass, 1 fail (or a fault not caught), 2 input/tool failure.
set -u
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
B=build
TLEF=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
all_cells() { (cd cells && ls -d yafl__* | sort); }

# cell names a view holds, sorted, one a line
names() {
    set -o pipefail
    case $1 in
      *.lef)       awk '$1=="MACRO"{print $2}' "$1" ;;
      *.v)         awk '$1=="module"{print $2}' "$1" ;;
      *.cdl)       awk 'tolower($1)==".subckt"{print $2}' "$1" ;;
      *.gds)       python3 -c 'import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
print("\n".join(ly.cell(i).name for i in ly.each_top_cell()))' "$1" ;;
    esac | sort
}

merge() {
    local out=$1; shift
    local cells=("$@") c f
    [ ${#cells[@]} -gt 0 ] || cells=($(all_cells))
    mkdir -p "$out"
    for c in "${cells[@]}"; do
        for f in cells/$c/$c.lef cells/$c/$c.v cells/$c/$c.specify.v cells/$c/$c.cdl $B/cells/$c/$c.gds; do
            [ -s "$f" ] || { echo "libviews: $f missing (run make cells; make update-views for a changed LEF)" >&2; return 2; }
        done
    done
    # LEF: Magic writes the same header in every cell's file; keep one, then the
    # MACROs (without NOWIREEXTENSIONATPIN: obsolete since LEF 5.6, a reader warning)
    local hdr; hdr=$(sed '/^MACRO /,$d' "cells/${cells[0]}/${cells[0]}.lef")
    {
        echo "$hdr" | grep -v '^ *NOWIREEXTENSIONATPIN '
        for c in "${cells[@]}"; do
            [ "$(sed '/^MACRO /,$d' cells/$c/$c.lef)" = "$hdr" ] || { echo "libviews: $c.lef has another LEF header" >&2; return 2; }
            sed -n '/^MACRO /,/^END '"$c"'$/p' cells/$c/$c.lef
            echo
        done
        echo "END LIBRARY"
    } >"$out/yafl.lef.tmp" || return 2
    for f in v specify.v cdl; do
        for c in "${cells[@]}"; do cat cells/$c/$c.$f; echo; done >"$out/yafl.$f.tmp" || return 2
    done
    # GDS: ',' joins the files without blending (no two cells share a name);
    # no timestamps, so that a merge of the same cells is the same file
    strm2gds --no-timestamps --libname=yafl \
        "$(for c in "${cells[@]}"; do echo $B/cells/$c/$c.gds; done | paste -sd,)" \
        "$out/yafl.gds.tmp" >"$out/strm2gds.log" 2>&1 || { cat "$out/strm2gds.log" >&2; return 2; }
    for f in lef v specify.v cdl gds; do mv "$out/yafl.$f.tmp" "$out/yafl.$f"; done
}

check() {
    local dir=$1 f bad=0
    local want; want=$(all_cells)
    # scratch per checked folder: the checks of the planted faults run beside this one
    local fresh=$B/chk/libviews_fresh/${dir//\//_}
    rm -rf "$fresh"; merge "$fresh" || return 2
    for f in yafl.lef yafl.v yafl.specify.v yafl.cdl yafl.gds; do
        [ -s "$dir/$f" ] || { echo "libviews: $dir/$f missing (make lib-views)"; bad=1; continue; }
        local got; got=$(names "$dir/$f") || return 2
        if [ "$got" != "$want" ]; then
            echo "libviews: FAIL $dir/$f: cells differ from cells/ (< cells/, > $f):"
            diff <(echo "$want") <(echo "$got") | grep '^[<>]'
            bad=1
        elif ! cmp -s "$dir/$f" "$fresh/$f"; then
            echo "libviews: FAIL $dir/$f is stale: it differs from a merge of today's per-cell files"
            bad=1
        else
            echo "libviews: ok   $dir/$f ($(echo "$got" | wc -l) cells)"
        fi
    done
    if ! cmp -s lib/yafl.lef "$dir/yafl.lef"; then
        echo "libviews: FAIL lib/yafl.lef differs from $dir/yafl.lef (make update-views, then commit it)"; bad=1
    fi
    # the tools read them: OpenROAD the LEF (with the kit's tech LEF), Icarus both models
    local log=$fresh/read.log
    echo "read_lef $TLEF
read_lef $dir/yafl.lef" | openroad -no_init -no_splash -exit >"$log" 2>&1 || { cat "$log"; return 2; }
    if grep -E "^\[(WARNING|ERROR)" "$log"; then echo "libviews: FAIL OpenROAD read $dir/yafl.lef with warnings"; bad=1; fi
    for f in yafl.v yafl.specify.v; do
        iverilog -o /dev/null "$dir/$f" >"$log" 2>&1 || { cat "$log"; echo "libviews: FAIL Icarus cannot compile $dir/$f"; bad=1; }
    done
    [ $bad = 0 ] && echo "libviews: the merged views hold every cell of cells/ and are up to date"
    return $bad
}

kind=${1:?usage: libviews.sh merge OUT [CELL...] | check [DIR] | fault}; shift
case $kind in
  merge) merge "$@"; exit $? ;;
  check) check "${1:-$B/lib}"; exit $? ;;
  fault)
    sub=${1:?fault missing|stale}
    cells=($(all_cells)); pick=${cells[0]}
    out=$B/chk/libviews_fault_$sub; rm -rf "$out"
    case $sub in
      missing) # the first cell of each family, by name
               picks=$(printf '%s\n' "${cells[@]}" | awk '{ f = "gate" }
                   /^yafl__(tspc|tgl|df)/ { f = "flop" } /^yafl__(lsup|iso)/ { f = "crossing" }
                   /^yafl__(clkinv|clkbuf|buf)/ { f = "buffer" } !s[f]++')
               [ -n "$picks" ] || { echo "libviews fault: no cell to leave out"; exit 2; }
               echo "libviews fault: left out of every merged view: $(echo $picks)"
               merge "$out" $(printf '%s\n' "${cells[@]}" | grep -vxF "$picks") || exit 2
               check "$out" >"$out.log"; st=$?
               cat "$out.log"
               if [ $st = 1 ]; then
                   for p in $picks; do grep -q "^< $p\$" "$out.log" || { echo "libviews fault: $p left out but not named"; st=0; }; done
               fi
               (exit $st) ;;
      stale)   # the tree copied, the merge made, then a cell's CDL gains a line
               echo "libviews fault: cells/$pick/$pick.cdl changed after the merge"
               mkdir -p "$out/root/$B" && cp -r cells checks lib "$out/root/" || exit 2
               ln -s "$root/$B/cells" "$out/root/$B/cells"
               (cd "$out/root" && bash checks/libviews.sh merge $B/lib) || exit 2
               cp "$out/root/$B/lib/yafl.lef" "$out/root/lib/yafl.lef"
               echo "* planted: a change after the merge" >>"$out/root/cells/$pick/$pick.cdl"
               (cd "$out/root" && bash checks/libviews.sh check) ;;
      *) echo "libviews.sh: unknown fault $sub" >&2; exit 2 ;;
    esac
    st=$?
    if [ $st -eq 1 ]; then echo "fault caught"; exit 0; fi
    echo "fault NOT caught (exit $st)"; exit 1 ;;
  *) echo "libviews.sh: unknown kind $kind" >&2; exit 2 ;;
esac
