# Generator call for yafl__clkinv_2 (0.5 V clock inverter, drive 2).
yafl::build yafl__clkinv_2 yafl::inv {drive 2} $yafl_out
