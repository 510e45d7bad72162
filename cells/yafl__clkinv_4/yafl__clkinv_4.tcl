# Generator call for yafl__clkinv_4 (0.5 V clock inverter, drive 4).
yafl::build yafl__clkinv_4 yafl::inv {drive 4} $yafl_out
