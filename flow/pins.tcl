# phases of drivers 0 and 1 on the bottom edge and of drivers 2 and 3 on the top edge,
# each in driver order, so that the macro's straight wires meet them without crossing
proc phase_pins {bits} {
  set pins {}
  foreach bit $bits {
    foreach bus {ph_s ph_r ph_d ph_p} { lappend pins "${bus}\[$bit\]" }
  }
  return $pins
}

set_io_pin_constraint -group -order -pin_names [phase_pins {0 1}] -region bottom:*
set_io_pin_constraint -group -order -pin_names [phase_pins {2 3}] -region top:*
set_io_pin_constraint -group -order -pin_names {clk rst_n comp_en} -region left:*
