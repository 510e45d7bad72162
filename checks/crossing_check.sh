#!/bin/bash
# crossing_check.sh KIND [CELL] -- one named check of the crossing family
# (up-shifters yafl__lsup_* and yafl__lsupen_*); exit 0 = pass.
# Kinds (CELL built by `make`):
#   pex_tt pex_ss   checks/crossing_sim.sh on the R+C extraction
#   sch_tt sch_ss   the same on the hand CDL
#   lef             checks/crossing_lef.sh on the committed LEF
#   model           checks/crossing_model.sh on the Verilog model
#   rails           checks/crossing_rails.sh on every shifter cell (no CELL)
#   fault_*         a damaged copy or a damaged bench the named check must
#                   reject with exit 1 (2 = tool/input failure, 0 = missed):
#     fault_vddl_lvs    VDDL moved onto the VPWR rail -> LVS
#     fault_vddl_rails  VDDL moved onto the VPWR rail -> rails check
#     fault_vddl_lef    VDDL moved onto the VPWR rail -> LEF check (its LEF)
#     fault_cut_sim     every contact of D1 removed -> extracted tt bench
#     fault_leak_sim    1 Gohm VPWR leak in the bench -> static-current limit
#     fault_clamp_sim   EN left high in the clamp tests -> clamp limit (lsupen)
#     fault_model       model compared with the inverted function
set -u
kind=${1:?kind}; cell=${2:-}
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
B=build
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
out=$B/chk/crossing_$kind${cell:+_$cell}
rm -rf "$out"; mkdir -p "$out"

shifters() { (cd cells && ls -d yafl__lsup_* yafl__lsupen_* 2>/dev/null | sort); }
expect1() {
    "$@"; st=$?
    if [ $st -eq 1 ]; then echo "fault caught"; return 0; fi
    echo "fault NOT caught (exit $st)"; return 1
}
vddl_fault() {   # damaged copy in $out/cell: VDDL strapped to the VPWR rail
    PF_MAGDIR=$B/cells/$cell PF_CELL=$cell PF_OUT=$out/cell FAULT=vddl_on_vpwr \
        $MAGIC checks/crossing_plant.tcl </dev/null >"$out/plant.log" 2>&1 \
        && [ -s "$out/cell/$cell.lvs.spice" ] || { echo "could not plant (see $out/plant.log)"; exit 2; }
}

case $kind in
  pex_tt|pex_ss) bash checks/crossing_sim.sh $cell ${kind#pex_} $B/ext/$cell/$cell.pex.spice "$out" ;;
  sch_tt|sch_ss) bash checks/crossing_sim.sh $cell ${kind#sch_} cells/$cell/$cell.cdl "$out" ;;
  lef)    bash checks/crossing_lef.sh cells/$cell/$cell.lef $cell ;;
  model)  bash checks/crossing_model.sh cells/$cell/$cell.v $cell ;;
  rails)  args=""; for c in $(shifters); do args="$args $B/cells/$c $c"; done
          [ -n "$args" ] || { echo "no shifter cells"; exit 2; }
          bash checks/crossing_rails.sh "$out/rails.rpt" $args ;;
  fault_vddl_lvs)   vddl_fault
                    expect1 bash checks/lvs.sh "$out/cell/$cell.lvs.spice" cells/$cell/$cell.cdl $cell "$out/lvs" ;;
  fault_vddl_rails) vddl_fault
                    expect1 bash checks/crossing_rails.sh "$out/rails.rpt" "$out/cell" $cell ;;
  fault_vddl_lef)   vddl_fault
                    expect1 bash checks/crossing_lef.sh "$out/cell/$cell.lef" $cell ;;
  fault_cut_sim)    PF_MAGDIR=$B/cells/$cell PF_CELL=$cell PF_OUT=$out/cell FAULT="cut_contact D1" \
                        $MAGIC checks/plant_fault.tcl </dev/null >"$out/plant.log" 2>&1 \
                        && [ -f "$out/cell/$cell.mag" ] || { echo "could not plant (see $out/plant.log)"; exit 2; }
                    bash checks/extract.sh "$out/cell" $cell "$out/ext" >/dev/null || exit 2
                    expect1 bash checks/crossing_sim.sh $cell tt "$out/ext/$cell.pex.spice" "$out/sim" ;;
  fault_leak_sim)   CROSSING_FAULT=leak expect1 bash checks/crossing_sim.sh $cell tt cells/$cell/$cell.cdl "$out/sim" ;;
  fault_clamp_sim)  CROSSING_FAULT=en_active expect1 bash checks/crossing_sim.sh $cell tt cells/$cell/$cell.cdl "$out/sim" ;;
  fault_model)      expect1 bash checks/crossing_model.sh cells/$cell/$cell.v $cell invert ;;
  *) echo "crossing_check.sh: unknown kind '$kind'" >&2; exit 2 ;;
esac
