# Generator call for yafl__tspc18_1 (TSPC18 flop, drive 1).
yafl::build yafl__tspc18_1 yafl::tspc18 {drive 1} $yafl_out
