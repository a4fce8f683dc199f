# phases on the top edge in driver order, inputs on the bottom edge, so that the
# macro's straight wires meet them without crossing
set phases {}
foreach bit {0 1 2 3} {
  foreach bus {ph_s ph_r ph_d ph_p} { lappend phases "${bus}\[$bit\]" }
}
set_io_pin_constraint -group -order -pin_names $phases -region top:*
set_io_pin_constraint -group -order -pin_names {clk rst_n comp_en} -region bottom:*
