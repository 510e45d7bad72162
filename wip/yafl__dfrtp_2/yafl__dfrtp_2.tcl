# Generator call for yafl__dfrtp_2 (C2MOS D flop with async reset, drive 2).
yafl::build yafl__dfrtp_2 yafl::dfr {drive 2} $yafl_out
