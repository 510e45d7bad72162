# Generator call for yafl__buf_2 (0.5 V buffer, drive 2).
yafl::build yafl__buf_2 yafl::buf {drive 2 style plain} $yafl_out
