# Generator call for yafl__isohi_2 (0.5 V isolation clamp-1, drive 2).
yafl::build yafl__isohi_2 yafl::iso {drive 2 clamp 1} $yafl_out
