# Generator call for yafl__clkbuf_8 (0.5 V clock buffer, drive 8).
yafl::build yafl__clkbuf_8 yafl::buf {drive 8 style clk} $yafl_out
