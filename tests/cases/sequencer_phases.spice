* the sequencer's ports, each phase from its own kit-like flop, for the co-simulation tests
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
.subckt csi_sequencer clk rst_n comp_en ph_s0 ph_s1 ph_s2 ph_s3 ph_r0 ph_r1 ph_r2 ph_r3
+ ph_d0 ph_d1 ph_d2 ph_d3 ph_p0 ph_p1 ph_p2 ph_p3 vdd vss
Xtap vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1
Xinv comp_en vss vss vdd vdd next sky130_fd_sc_hd__clkinv_1
Xph_s0 clk next rst_n vss vss vdd vdd ph_s0 sky130_fd_sc_hd__dfrtp_1
Xph_s1 clk next rst_n vss vss vdd vdd ph_s1 sky130_fd_sc_hd__dfrtp_1
Xph_s2 clk next rst_n vss vss vdd vdd ph_s2 sky130_fd_sc_hd__dfrtp_1
Xph_s3 clk next rst_n vss vss vdd vdd ph_s3 sky130_fd_sc_hd__dfrtp_1
Xph_r0 clk next rst_n vss vss vdd vdd ph_r0 sky130_fd_sc_hd__dfrtp_1
Xph_r1 clk next rst_n vss vss vdd vdd ph_r1 sky130_fd_sc_hd__dfrtp_1
Xph_r2 clk next rst_n vss vss vdd vdd ph_r2 sky130_fd_sc_hd__dfrtp_1
Xph_r3 clk next rst_n vss vss vdd vdd ph_r3 sky130_fd_sc_hd__dfrtp_1
Xph_d0 clk next rst_n vss vss vdd vdd ph_d0 sky130_fd_sc_hd__dfstp_1
Xph_d1 clk next rst_n vss vss vdd vdd ph_d1 sky130_fd_sc_hd__dfstp_1
Xph_d2 clk next rst_n vss vss vdd vdd ph_d2 sky130_fd_sc_hd__dfstp_1
Xph_d3 clk next rst_n vss vss vdd vdd ph_d3 sky130_fd_sc_hd__dfstp_1
Xph_p0 clk next rst_n vss vss vdd vdd ph_p0 sky130_fd_sc_hd__dfrtp_1
Xph_p1 clk next rst_n vss vss vdd vdd ph_p1 sky130_fd_sc_hd__dfrtp_1
Xph_p2 clk next rst_n vss vss vdd vdd ph_p2 sky130_fd_sc_hd__dfrtp_1
Xph_p3 clk next rst_n vss vss vdd vdd ph_p3 sky130_fd_sc_hd__dfrtp_1
.ends
