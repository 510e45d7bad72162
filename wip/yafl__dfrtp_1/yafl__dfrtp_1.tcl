# Generator call for yafl__dfrtp_1 (C2MOS D flop with async reset, drive 1).
yafl::build yafl__dfrtp_1 yafl::dfr {drive 1} $yafl_out
