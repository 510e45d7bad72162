# Generator call for yafl__isolo_4 (0.5 V isolation clamp-0, drive 4).
yafl::build yafl__isolo_4 yafl::iso {drive 4 clamp 0} $yafl_out
