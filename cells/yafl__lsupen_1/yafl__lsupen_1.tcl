# Generator call for yafl__lsupen_1 (0.5 V -> 1.8 V up-shifter with enable, drive 1).
yafl::build yafl__lsupen_1 yafl::lsupen {drive 1} $yafl_out
# VDDL PIN on met2 only in the LEF (the rest of its net goes to OBS)
yafl::lsup_lef_vddl $yafl_out yafl__lsupen_1
