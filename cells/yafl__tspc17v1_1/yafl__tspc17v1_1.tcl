# Generator call for yafl__tspc17v1_1 (TSPC17-V1 flop, drive 1).
yafl::build yafl__tspc17v1_1 yafl::tspc17v1 {drive 1} $yafl_out
