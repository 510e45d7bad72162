# Generator call for yafl__tspc17v1_2 (TSPC17-V1 flop, drive 2).
yafl::build yafl__tspc17v1_2 yafl::tspc17v1 {drive 2} $yafl_out
