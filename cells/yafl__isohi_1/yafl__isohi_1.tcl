# Generator call for yafl__isohi_1 (0.5 V isolation clamp-1, drive 1).
yafl::build yafl__isohi_1 yafl::iso {drive 1 clamp 1} $yafl_out
