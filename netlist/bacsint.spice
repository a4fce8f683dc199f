.subckt bacsint vin vref vout iref clk rst_n comp_en trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 trim3_0 trim3_1 trim3_2 vdd vss

* sequencer and bias
xsequencer clk rst_n comp_en ph_s0 ph_s1 ph_s2 ph_s3 ph_r0 ph_r1 ph_r2 ph_r3 ph_d0 ph_d1 ph_d2 ph_d3 ph_p0 ph_p1 ph_p2 ph_p3 vdd vss csi_sequencer
xbias iref ib0 ib1 ib2 ib3 vdd vss csi_bias

* integrator 0
xdriver0 ph_s0 ph_r0 ph_d0 ph_p0 s1_0 s1_b_0 s23_0 s23_b_0 s4_0 s4_b_0 s58_0 s58_b_0 s9_0 s9_b_0 vdd vss csi_nonoverlap
xintegrator0 vin vref vout ib0 s1_0 s1_b_0 s23_0 s23_b_0 s4_0 s4_b_0 s58_0 s58_b_0 s9_0 s9_b_0 trim0_0 trim0_1 trim0_2 vdd vss csi_integrator

* integrator 1
xdriver1 ph_s1 ph_r1 ph_d1 ph_p1 s1_1 s1_b_1 s23_1 s23_b_1 s4_1 s4_b_1 s58_1 s58_b_1 s9_1 s9_b_1 vdd vss csi_nonoverlap
xintegrator1 vin vref vout ib1 s1_1 s1_b_1 s23_1 s23_b_1 s4_1 s4_b_1 s58_1 s58_b_1 s9_1 s9_b_1 trim1_0 trim1_1 trim1_2 vdd vss csi_integrator

* integrator 2
xdriver2 ph_s2 ph_r2 ph_d2 ph_p2 s1_2 s1_b_2 s23_2 s23_b_2 s4_2 s4_b_2 s58_2 s58_b_2 s9_2 s9_b_2 vdd vss csi_nonoverlap
xintegrator2 vin vref vout ib2 s1_2 s1_b_2 s23_2 s23_b_2 s4_2 s4_b_2 s58_2 s58_b_2 s9_2 s9_b_2 trim2_0 trim2_1 trim2_2 vdd vss csi_integrator

* integrator 3
xdriver3 ph_s3 ph_r3 ph_d3 ph_p3 s1_3 s1_b_3 s23_3 s23_b_3 s4_3 s4_b_3 s58_3 s58_b_3 s9_3 s9_b_3 vdd vss csi_nonoverlap
xintegrator3 vin vref vout ib3 s1_3 s1_b_3 s23_3 s23_b_3 s4_3 s4_b_3 s58_3 s58_b_3 s9_3 s9_b_3 trim3_0 trim3_1 trim3_2 vdd vss csi_integrator
.ends bacsint
