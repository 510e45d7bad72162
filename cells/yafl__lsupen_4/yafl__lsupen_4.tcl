# Generator call for yafl__lsupen_4 (0.5 V -> 1.8 V up-shifter with enable, drive 4).
yafl::build yafl__lsupen_4 yafl::lsupen {drive 4} $yafl_out
# VDDL PIN on met2 only in the LEF (the rest of its net goes to OBS)
yafl::lsup_lef_vddl $yafl_out yafl__lsupen_4
