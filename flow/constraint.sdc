current_design csi_sequencer

set clock_period 25.0
set io_fraction 0.2
set pin_load 0.010

create_clock -name clk -period $clock_period [get_ports clk]

# port budgets
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk [get_ports {rst_n comp_en}]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n comp_en}]
set_load $pin_load [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
