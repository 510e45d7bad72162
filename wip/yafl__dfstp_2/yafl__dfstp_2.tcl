# Generator call for yafl__dfstp_2 (C2MOS D flop with async set, drive 2).
yafl::build yafl__dfstp_2 yafl::dfs {drive 2} $yafl_out
