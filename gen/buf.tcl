#---------------------------------------------------------------------------
# buf.tcl -- 0.5 V buffers: yafl__clkbuf_N and yafl__buf_N (A -> X), two
# inverter stages (gates_stage, gen/inv.tcl) on separate diffusions:
#   stage 1 (A -> N1): f1 fingers, input pad over its c0 (pin A)
#   stage 2 (N1 -> X): `drive` fingers; stage 1's output li bar runs along the
#                      lower pad row into stage 2's input pad
# Both stages use the balanced finger (nfet_01v8_lvt 0.42 + pfet_01v8 0.84).
#
# style clk  : clock buffer, stage 1 at half the drive (1 1 2 4): stage effort
#              about 2, so N1 is as sharp as X and both edges stay balanced.
# style plain: buffer, stage 1 at a quarter (1 1 1 2): less input load.
#---------------------------------------------------------------------------

proc yafl::buf_defaults {} {
    return [dict create drive 1 style plain]
}
proc yafl::buf_check {p} {
    set d [dict get $p drive]
    if {$d ni {1 2 4 8}} { error "buf: drive $d not in 1 2 4 8" }
    switch -- [dict get $p style] {
        clk   { dict set p f1 [dict get {1 1 2 1 4 2 8 4} $d] }
        plain { dict set p f1 [dict get {1 1 2 1 4 1 8 2} $d] }
        default { error "buf: style '[dict get $p style]' is not clk or plain" }
    }
    return $p
}
proc yafl::buf_draw {name p} {
    set f1 [dict get $p f1] ; set f2 [dict get $p drive]
    set g0 [gates_g0] ; set l [gp l]
    # stage 2's first gate one diffusion spacing after stage 1's last
    set g1last [expr {$g0 + ($f1 - 1) * 0.44}]
    set g2 [g5 [expr {$g1last + $l + 2 * [r sd_ext] + [r diff_space]}]]
    set nsites [gates_nsites [expr {$g2 + ($f2 - 1) * 0.44}]]
    template_begin $name $nsites
    set s1 [gates_stage B $f1 $g0]
    set s2 [gates_stage X $f2 $g2]
    if {abs($g2 - [after [dict get $s1 last] $l]) > 1e-6} { error "buf: stage 2 misplaced" }
    # N1: stage 1's output bar on to stage 2's pad
    li_h [r pad_lo] [lindex [dict get $s1 ybar] 0] [dict get $s2 pad]
    flatten_as ${name}__draw $name
    template_finish $name
    power_ports
    set pad [dict get $s1 pad]
    gates_in_pin A $pad [lindex [gates_padli $pad] 1] 1
    set pad2 [dict get $s2 pad]
    gates_out_pin X $s2 [expr {[lindex [gates_padli $pad2] 1] + [r li_w]}] 6
    # N1 label on the bar where no poly lies (between stage 1's last gate and pad 2)
    set xl [expr {([dev [dict get $s1 last] gx1] + [lindex [gates_padli $pad2] 0]) / 2.0}]
    node_label N1 [g5 $xl] [r pad_lo]
}
