# Generator call for yafl__tspc17v2_2 (TSPC17-V2 flop, drive 2).
yafl::build yafl__tspc17v2_2 yafl::tspc17v2 {drive 2} $yafl_out
