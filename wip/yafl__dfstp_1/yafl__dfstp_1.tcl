# Generator call for yafl__dfstp_1 (C2MOS D flop with async set, drive 1).
yafl::build yafl__dfstp_1 yafl::dfs {drive 1} $yafl_out
