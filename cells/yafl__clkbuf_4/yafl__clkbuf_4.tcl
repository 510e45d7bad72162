# Generator call for yafl__clkbuf_4 (0.5 V clock buffer, drive 4).
yafl::build yafl__clkbuf_4 yafl::buf {drive 4 style clk} $yafl_out
