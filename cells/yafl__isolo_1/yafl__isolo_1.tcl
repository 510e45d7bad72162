# Generator call for yafl__isolo_1 (0.5 V isolation clamp-0, drive 1).
yafl::build yafl__isolo_1 yafl::iso {drive 1 clamp 0} $yafl_out
