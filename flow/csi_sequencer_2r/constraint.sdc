current_design csi_sequencer_2r

set clock_period 25.0
set io_fraction 0.2

# A phase line runs to the drivers of a coarse and of a fine integrator, up to 0.21 pF with its wire,
# and each range output to one gate across the top.
set phase_load 0.22
set range_load 0.06

create_clock -name clk -period $clock_period [get_ports clk]

# port budgets
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk [get_ports {rst_n comp_en}]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n comp_en decision}]
set_load $phase_load [get_ports {ph_s* ph_r* ph_d* ph_p*}]
set_load $range_load [get_ports {strobe mux_c mux_f rng}]

# The comparator's decision follows the strobe, which leaves this block on the
# edge before the one that registers it. The late budget is half a period for
# the strobe's clock-to-Q and wire and the comparator's 10 ns decision time. The
# early budget of 0.5 ns is the strobe flop's fastest clock-to-Q and the latch's
# regeneration, so that hold repair puts no delay cell on the input.
set_input_delay -max [expr {$clock_period / 2}] -clock clk [get_ports decision]
set_input_delay -min 0.5 -clock clk [get_ports decision]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
