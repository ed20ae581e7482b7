# The tree builder connects its buffers to the clock pins on clk, which it refuses on a
# dont_touch instance, so those cells alone are released for the tree. The clock
# inverter stays dont_touch, so that it is not cloned once for each of its clock gates.
set clock_loads [get_pins -of_objects [get_nets clk] -filter "direction == input"]
unset_dont_touch [get_cells -of_objects $clock_loads]
