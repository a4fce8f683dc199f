* a two-cell stand-in for the synthesised sequencer, with kit-like port orders
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
.subckt csi_sequencer clk rst_n comp_en ph_s0 ph_s1 ph_s2 ph_s3 ph_r0 ph_r1 ph_r2 ph_r3
+ ph_d0 ph_d1 ph_d2 ph_d3 ph_p0 ph_p1 ph_p2 ph_p3 vdd vss
Xu0 comp_en vss vss vdd vdd next_0 sky130_fd_sc_hd__clkinv_1
Xu1 clk next_0 rst_n vss vss vdd vdd ph_s0 sky130_fd_sc_hd__dfrtp_1
Cw_next_0 next_0 vss 1.5f
.ends
