* the two-cell stand-in of sequencer_cells.spice as an extraction: a tap and two kit-like cells of transistors
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 Q CLK RESET_B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
