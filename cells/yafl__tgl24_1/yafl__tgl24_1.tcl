# Generator call for yafl__tgl24_1 (TGL24 flop, drive 1).
yafl::build yafl__tgl24_1 yafl::tgl24 {drive 1} $yafl_out
