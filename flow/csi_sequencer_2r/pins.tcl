# phases in driver order, then the strobe and the selects, on the bottom edge, and the inputs on the left
set outputs {}
foreach bit {0 1 2 3} {
  foreach bus {ph_s ph_r ph_d ph_p} { lappend outputs "${bus}\[$bit\]" }
}
lappend outputs strobe mux_c mux_f rng

set_io_pin_constraint -group -order -pin_names $outputs -region bottom:*
set_io_pin_constraint -group -order -pin_names {clk rst_n comp_en decision} -region left:*
