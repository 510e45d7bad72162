# Generator call for yafl__clkbuf_1 (0.5 V clock buffer, drive 1).
yafl::build yafl__clkbuf_1 yafl::buf {drive 1 style clk} $yafl_out
