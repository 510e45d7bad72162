# Our 0.5 V logic gates beside their sky130_fd_sc_hd twins (sourced by tests/checks.sh;
# cells in "$@"): reports/gates_twins.md (make twins) made from today's inputs, a fixed
# set of gates re-run at each corner (each must give the report's numbers exactly), and
# two planted faults (checks/twin_check.sh).  `make twins` re-makes the whole report
# (about 6 CPU minutes); the stamp covers every gate.  The fixed set holds every
# topology of the kit's gates once or more (inverters, buffers and clock cells, nand, nor,
# and/or, the and-or-inverts, xor/xnor, the mux, both isolation clamps), spread over the
# three corners, with the two gates whose DC op once failed at ss -40 C there.
c twins_report "bash checks/twin_check.sh report"
c twins_rerun_tt     "bash checks/twin_check.sh rerun tt yafl__buf_4 yafl__a21oi_1 yafl__xor2_1 yafl__mux2_1 yafl__clkinv_8 yafl__isolo_1"
c twins_rerun_ss     "bash checks/twin_check.sh rerun ss yafl__nand3_1 yafl__nor2_4 yafl__clkbuf_8 yafl__and2_1 yafl__isohi_1 yafl__inv_4"
c twins_rerun_ss_n40 "bash checks/twin_check.sh rerun ss_n40 yafl__a22oi_1 yafl__o22ai_1 yafl__o21ai_1 yafl__xnor2_1 yafl__or2_1 yafl__buf_1"
c fault_twins_stamp "bash checks/twin_check.sh fault_stamp"
c fault_twins_rerun "bash checks/twin_check.sh fault_rerun"
