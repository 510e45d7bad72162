# Generator call for yafl__clkinv_1 (0.5 V clock inverter, drive 1).
yafl::build yafl__clkinv_1 yafl::inv {drive 1} $yafl_out
