# Generator call for yafl__buf_4 (0.5 V buffer, drive 4).
yafl::build yafl__buf_4 yafl::buf {drive 4 style plain} $yafl_out
