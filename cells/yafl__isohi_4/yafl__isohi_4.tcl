# Generator call for yafl__isohi_4 (0.5 V isolation clamp-1, drive 4).
yafl::build yafl__isohi_4 yafl::iso {drive 4 clamp 1} $yafl_out
