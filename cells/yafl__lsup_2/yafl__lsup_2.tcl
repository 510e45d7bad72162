# Generator call for yafl__lsup_2 (0.5 V -> 1.8 V up-shifter, drive 2).
yafl::build yafl__lsup_2 yafl::lsup {drive 2} $yafl_out
# VDDL PIN on met2 only in the LEF (the rest of its net goes to OBS)
yafl::lsup_lef_vddl $yafl_out yafl__lsup_2
