# flintmux_tx4 pin placement (issue 20): ser leaves the block on its left edge, at a fixed
# place, so that the transmitter top (flintmux/block/transmitter.py) joins it to the driver
# slice's DIN with one straight Metal3 wire through the slice column's routing channel.
# The transmitter reads the pin's place back from the block's GDS (its label), never from
# here; the other pins are placed by the flow.
place_pin -pin_name ser -layer Metal3 -location {0 75} -pin_size {0.8 0.3} -force_to_die_boundary
