# Generator call for yafl__clkinv_8 (0.5 V clock inverter, drive 8).
yafl::build yafl__clkinv_8 yafl::inv {drive 8} $yafl_out
