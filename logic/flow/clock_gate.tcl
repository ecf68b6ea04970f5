# Clock gate kept as instantiated
#
# Pin swapping, resizing and buffering would all move CLK off the gate's A pin
# or put a cell between it and the port, so the gate and the CLK port's net are
# left alone from the floorplan on. The marks are stored in the database.
set_dont_touch [get_cells clock_gate]
set_dont_touch [get_nets CLK]
