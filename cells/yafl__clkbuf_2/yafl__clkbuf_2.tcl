# Generator call for yafl__clkbuf_2 (0.5 V clock buffer, drive 2).
yafl::build yafl__clkbuf_2 yafl::buf {drive 2 style clk} $yafl_out
