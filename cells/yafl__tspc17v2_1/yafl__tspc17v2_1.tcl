# Generator call for yafl__tspc17v2_1 (TSPC17-V2 flop, drive 1).
yafl::build yafl__tspc17v2_1 yafl::tspc17v2 {drive 1} $yafl_out
