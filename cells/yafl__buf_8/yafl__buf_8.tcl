# Generator call for yafl__buf_8 (0.5 V buffer, drive 8).
yafl::build yafl__buf_8 yafl::buf {drive 8 style plain} $yafl_out
