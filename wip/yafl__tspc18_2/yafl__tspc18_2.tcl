# Generator call for yafl__tspc18_2 (TSPC18 flop, drive 2: output stage doubled).
yafl::build yafl__tspc18_2 yafl::tspc18 {drive 2} $yafl_out
