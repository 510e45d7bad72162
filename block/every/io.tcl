set_io_pin_constraint -pin_names {CLK D SLEEP} -region top:*
set_io_pin_constraint -pin_names {EN Q*} -region bottom:*
