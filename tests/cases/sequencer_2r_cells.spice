* a stand-in for the routed two-range sequencer, with kit-like port orders: rng and mux_f from two flops,
* every other output from an inverter
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
.subckt csi_sequencer_2r clk rst_n comp_en decision ph_s0 ph_s1 ph_s2 ph_s3 ph_r0 ph_r1 ph_r2 ph_r3
+ ph_d0 ph_d1 ph_d2 ph_d3 ph_p0 ph_p1 ph_p2 ph_p3 strobe mux_c mux_f rng vdd vss
Xu0 decision vss vss vdd vdd fine sky130_fd_sc_hd__clkinv_1
Xu1 clk decision rst_n vss vss vdd vdd rng sky130_fd_sc_hd__dfrtp_1
Xu2 clk fine rst_n vss vss vdd vdd mux_f sky130_fd_sc_hd__dfrtp_1
Xo0 fine vss vss vdd vdd ph_s0 sky130_fd_sc_hd__clkinv_1
Xo1 fine vss vss vdd vdd ph_s1 sky130_fd_sc_hd__clkinv_1
Xo2 fine vss vss vdd vdd ph_s2 sky130_fd_sc_hd__clkinv_1
Xo3 fine vss vss vdd vdd ph_s3 sky130_fd_sc_hd__clkinv_1
Xo4 fine vss vss vdd vdd ph_r0 sky130_fd_sc_hd__clkinv_1
Xo5 fine vss vss vdd vdd ph_r1 sky130_fd_sc_hd__clkinv_1
Xo6 fine vss vss vdd vdd ph_r2 sky130_fd_sc_hd__clkinv_1
Xo7 fine vss vss vdd vdd ph_r3 sky130_fd_sc_hd__clkinv_1
Xo8 fine vss vss vdd vdd ph_d0 sky130_fd_sc_hd__clkinv_1
Xo9 fine vss vss vdd vdd ph_d1 sky130_fd_sc_hd__clkinv_1
Xo10 fine vss vss vdd vdd ph_d2 sky130_fd_sc_hd__clkinv_1
Xo11 fine vss vss vdd vdd ph_d3 sky130_fd_sc_hd__clkinv_1
Xo12 fine vss vss vdd vdd ph_p0 sky130_fd_sc_hd__clkinv_1
Xo13 fine vss vss vdd vdd ph_p1 sky130_fd_sc_hd__clkinv_1
Xo14 fine vss vss vdd vdd ph_p2 sky130_fd_sc_hd__clkinv_1
Xo15 fine vss vss vdd vdd ph_p3 sky130_fd_sc_hd__clkinv_1
Xo16 fine vss vss vdd vdd strobe sky130_fd_sc_hd__clkinv_1
Xo17 fine vss vss vdd vdd mux_c sky130_fd_sc_hd__clkinv_1
.ends
