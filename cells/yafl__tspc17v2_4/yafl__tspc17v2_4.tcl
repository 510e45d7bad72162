# Generator call for yafl__tspc17v2_4 (TSPC17-V2 flop, drive 4).
yafl::build yafl__tspc17v2_4 yafl::tspc17v2 {drive 4} $yafl_out
