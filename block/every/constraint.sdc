create_clock -name clk -period 1000 [get_ports CLK]
set_input_delay  0 -clock clk [get_ports {D SLEEP EN}]
set_output_delay 0 -clock clk [get_ports Q*]
