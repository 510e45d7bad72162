# Generator call for yafl__tgl24_2 (TGL24 flop, drive 2).
yafl::build yafl__tgl24_2 yafl::tgl24 {drive 2} $yafl_out
