# IO_CONSTRAINTS: inputs on the top edge (island side), outputs on the bottom edge
# (1.8 V row of up-shifters).
set_io_pin_constraint -pin_names {CLK D*} -region top:*
set_io_pin_constraint -pin_names {Q*} -region bottom:*
