# Generator call for yafl__tspc17v1_4 (TSPC17-V1 flop, drive 4).
yafl::build yafl__tspc17v1_4 yafl::tspc17v1 {drive 4} $yafl_out
