# Generator call for yafl__isolo_2 (0.5 V isolation clamp-0, drive 2).
yafl::build yafl__isolo_2 yafl::iso {drive 2 clamp 0} $yafl_out
