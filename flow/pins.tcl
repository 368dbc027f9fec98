# ============================================================================
# pins.tcl  Chip pins on the left, analog pins on the right
# ============================================================================

set chip_pins   {clk rst_n en cds range[0] range[1] range[2] valid zero hold over settled}
set analog_pins {hi lo rst wide trk strb pd}

set_io_pin_constraint -pin_names $chip_pins -region left:*
set_io_pin_constraint -pin_names $analog_pins -region right:*
