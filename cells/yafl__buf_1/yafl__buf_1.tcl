# Generator call for yafl__buf_1 (0.5 V buffer, drive 1).
yafl::build yafl__buf_1 yafl::buf {drive 1 style plain} $yafl_out
