# 0.5 V island clock.  The period is the flow's target only; the block's maximum
# clock is measured by block/scripts/sta.tcl with the 0.5 V Liberty (tt, ss).
create_clock -name clk -period 1000 [get_ports CLK]
set_input_delay  0 -clock clk [get_ports D*]
set_output_delay 0 -clock clk [get_ports Q*]
