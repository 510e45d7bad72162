# Characterisation (sourced by tests/checks.sh; cells in "$@"): the Liberty of every
# corner read by OpenSTA/OpenROAD without warnings and timing a netlist of every cell;
# every committed view stamped with today's inputs; a fixed set of cell:corner pairs
# re-characterised and compared byte for byte (char_rechar_*), with its checked arcs
# re-simulated between table indices (char_resim_*); every cell's checked arc
# re-simulated alone at every corner (spot_*); the timing views;
# power_down_function on every output pin; min_pulse_width on every clock pin; the
# isolation clamps as the HL down-shift (input_signal_level VPWRH); the reset/set flops'
# clear/preset arcs, recovery, removal and control pulse width (char_async); and a planted
# fault for each (exit 1 = caught).  `make char` regenerates everything.
char_corners=$(cd "$(dirname "${BASH_SOURCE[0]}")/../../char" && python3 -c "import plan; print(' '.join(plan.CORNERS))")
for corner in $char_corners; do
    c "char_sta_$corner" "bash char/check.sh sta $corner"
done
c char_stamps        "bash char/check.sh stamps"
# The fixed pairs: each bench kind (a flop, an inverter, a nand gate, an isolation clamp
# with its 1.8 V input, an up-shifter with its enable; the tie cells below) at the corners that are
# hardest for it: the flop at ss -40 C (the slowest corner, whose long setup once needed
# a doubled D lead), the gate at ss 125 C (the coarsest slew steps between indices), the
# clamp at ss -40 C, the shifter at ff 125 C (the fastest edges).  The stamps cover every
# other pair (char_stamps).  A pair that fails its re-simulation is a listed miss (m)
# with its row in reports/unmet.md.
char_pairs="yafl__tspc17v2_1:ss_n40C yafl__inv_4:ss_125C yafl__nand2_1:tt yafl__isolo_1:ss_n40C yafl__lsupen_1:ff_125C"
char_miss=" yafl__inv_4:ss_125C "
# (each pair's re-simulation is listed after the spot checks below: it reads the results
# its rechar check makes, and would wait for them on their lock if it started beside it)
for p in $char_pairs; do
    case " $* " in *" ${p%%:*} "*) ;; *) continue ;; esac
    c "char_rechar_${p%%:*}_${p#*:}" "bash char/check.sh rechar $p"
done
# every cell's checked arc re-simulated alone at its re-simulation point, at every corner,
# against the committed file (char/check.sh spot: about 40 CPU s a corner); ss 125 C is a
# listed miss (19 gates' cell_rise 12-19 % off there; its row in reports/unmet.md).  Its
# planted fault: a Liberty value changed on every cell (every cell's delay tables halved
# in a copy of the tt file), which every cell must fail.
for corner in $char_corners; do
    case $corner in
      ss_125C) m "spot_$corner" "JOBS=1 bash char/check.sh spot $corner" ;;
      *)       c "spot_$corner" "JOBS=1 bash char/check.sh spot $corner" ;;
    esac
done
c fault_char_spot    "JOBS=1 bash char/check.sh fault spot"
for p in $char_pairs; do
    case " $* " in *" ${p%%:*} "*) ;; *) continue ;; esac
    n=${p%%:*}_${p#*:}
    case $char_miss in
      *" $p "*) m "char_resim_$n" "bash char/check.sh resim_pair $p" ;;
      *)        c "char_resim_$n" "bash char/check.sh resim_pair $p" ;;
    esac
done
c char_specify       "bash char/check.sh specify"
c char_pdf           "bash char/check.sh pdf"
c char_mpw           "bash char/check.sh mpw"
c char_hl            "bash char/check.sh hl"
# the reset/set flops' arcs: only while such a flop is a kit cell (they wait in wip/)
char_async=; case " $* " in *" yafl__dfrtp_"*|*" yafl__dfstp_"*) char_async=async ;; esac
[ -n "$char_async" ] && c char_async "bash char/check.sh async"
for f in sta stamps rechar specify pdf mpw hl $char_async; do
    c "fault_char_$f" "bash char/check.sh fault $f"
done
# The tie cells have no arc for the spot re-simulation: each is re-characterised at every
# corner (about 10 CPU s a cell) and compared byte for byte, its Liberty groups, timing view
# and datasheet; planted: tielo_1's leakage one digit off
for t in yafl__tiehi_1 yafl__tielo_1; do
    case " $* " in *" $t "*)
        c "char_rechar_${t}_all" "bash char/check.sh rechar $(for k in $char_corners; do printf '%s:%s ' $t $k; done | sed 's/ $//')" ;;
    esac
done
case " $* " in *" yafl__tielo_1 "*) c fault_char_rechar_tie "bash char/check.sh fault rechar tt yafl__tielo_1" ;; esac
# the re-simulation's fault on the fixed pairs' flop (its results are made once for both)
c fault_char_resim "bash char/check.sh fault resim ss_n40C yafl__tspc17v2_1"
unset -v corner f char_async char_pairs char_miss char_corners p n t
