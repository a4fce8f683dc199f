* csi_integrator, extracted by Magic
.subckt csi_integrator vin vref vout ibias s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b trim0 trim1 trim2 vdd vss
X0 a b sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X1 a b sky130_fd_pr__cap_mim_m3_1 l=22.21
+ w=22.21
X2 xop_n1 xop_zero sky130_fd_pr__cap_mim_m3_1 l=22.77 w=22.77
X3 x s1_b x vss sky130_fd_pr__nfet_01v8 ad=0.6 as=0.6 pd=4.6 ps=4.6 w=2 l=0.15
Cw0 a b 1.1322e-13
Cw1 xop_zero xop_n1 5e-14
Cw2 x vss 3e-15
.ends

.subckt csi_other a b
X9 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C9 a b 1e-14
.ends
