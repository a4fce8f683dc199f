.subckt bacsint_2r vin vin_f vth vref vout rng iref clk rst_n comp_en trimc0_0 trimc0_1 trimc0_2 trimc1_0 trimc1_1 trimc1_2 trimc2_0 trimc2_1 trimc2_2 trimc3_0 trimc3_1 trimc3_2 trimf0_0 trimf0_1 trimf0_2 trimf1_0 trimf1_1 trimf1_2 trimf2_0 trimf2_1 trimf2_2 trimf3_0 trimf3_1 trimf3_2 vdd vss

* sequencer with its range block
xsequencer clk rst_n comp_en decision ph_s0 ph_s1 ph_s2 ph_s3 ph_r0 ph_r1 ph_r2 ph_r3 ph_d0 ph_d1 ph_d2 ph_d3 ph_p0 ph_p1 ph_p2 ph_p3 strobe mux_c mux_f rng vdd vss csi_sequencer_2r

* the two bank mirrors share iref, so each takes half of it
xbias_c iref ib_c0 ib_c1 ib_c2 ib_c3 vdd vss csi_bias
xbias_f iref ib_f0 ib_f1 ib_f2 ib_f3 vdd vss csi_bias

* range decision on the fine bus, and the output mux
xcomparator vout_f vth strobe decision decision_b vdd vss csi_comparator
xmux vout_c vout_f vout mux_c mux_f vdd vss csi_outmux

* coarse integrator 0
xdriver_c0 ph_s0 ph_r0 ph_d0 ph_p0 s1_c0 s1_b_c0 s23_c0 s23_b_c0 s4_c0 s4_b_c0 s58_c0 s58_b_c0 s9_c0 s9_b_c0 vdd vss csi_nonoverlap
xintegrator_c0 vin vref vout_c ib_c0 s1_c0 s1_b_c0 s23_c0 s23_b_c0 s4_c0 s4_b_c0 s58_c0 s58_b_c0 s9_c0 s9_b_c0 trimc0_0 trimc0_1 trimc0_2 vdd vss csi_integrator

* coarse integrator 1
xdriver_c1 ph_s1 ph_r1 ph_d1 ph_p1 s1_c1 s1_b_c1 s23_c1 s23_b_c1 s4_c1 s4_b_c1 s58_c1 s58_b_c1 s9_c1 s9_b_c1 vdd vss csi_nonoverlap
xintegrator_c1 vin vref vout_c ib_c1 s1_c1 s1_b_c1 s23_c1 s23_b_c1 s4_c1 s4_b_c1 s58_c1 s58_b_c1 s9_c1 s9_b_c1 trimc1_0 trimc1_1 trimc1_2 vdd vss csi_integrator

* coarse integrator 2
xdriver_c2 ph_s2 ph_r2 ph_d2 ph_p2 s1_c2 s1_b_c2 s23_c2 s23_b_c2 s4_c2 s4_b_c2 s58_c2 s58_b_c2 s9_c2 s9_b_c2 vdd vss csi_nonoverlap
xintegrator_c2 vin vref vout_c ib_c2 s1_c2 s1_b_c2 s23_c2 s23_b_c2 s4_c2 s4_b_c2 s58_c2 s58_b_c2 s9_c2 s9_b_c2 trimc2_0 trimc2_1 trimc2_2 vdd vss csi_integrator

* coarse integrator 3
xdriver_c3 ph_s3 ph_r3 ph_d3 ph_p3 s1_c3 s1_b_c3 s23_c3 s23_b_c3 s4_c3 s4_b_c3 s58_c3 s58_b_c3 s9_c3 s9_b_c3 vdd vss csi_nonoverlap
xintegrator_c3 vin vref vout_c ib_c3 s1_c3 s1_b_c3 s23_c3 s23_b_c3 s4_c3 s4_b_c3 s58_c3 s58_b_c3 s9_c3 s9_b_c3 trimc3_0 trimc3_1 trimc3_2 vdd vss csi_integrator

* fine integrator 0
xdriver_f0 ph_s0 ph_r0 ph_d0 ph_p0 s1_f0 s1_b_f0 s23_f0 s23_b_f0 s4_f0 s4_b_f0 s58_f0 s58_b_f0 s9_f0 s9_b_f0 vdd vss csi_nonoverlap
xintegrator_f0 vin_f vref vout_f ib_f0 s1_f0 s1_b_f0 s23_f0 s23_b_f0 s4_f0 s4_b_f0 s58_f0 s58_b_f0 s9_f0 s9_b_f0 trimf0_0 trimf0_1 trimf0_2 vdd vss csi_integrator

* fine integrator 1
xdriver_f1 ph_s1 ph_r1 ph_d1 ph_p1 s1_f1 s1_b_f1 s23_f1 s23_b_f1 s4_f1 s4_b_f1 s58_f1 s58_b_f1 s9_f1 s9_b_f1 vdd vss csi_nonoverlap
xintegrator_f1 vin_f vref vout_f ib_f1 s1_f1 s1_b_f1 s23_f1 s23_b_f1 s4_f1 s4_b_f1 s58_f1 s58_b_f1 s9_f1 s9_b_f1 trimf1_0 trimf1_1 trimf1_2 vdd vss csi_integrator

* fine integrator 2
xdriver_f2 ph_s2 ph_r2 ph_d2 ph_p2 s1_f2 s1_b_f2 s23_f2 s23_b_f2 s4_f2 s4_b_f2 s58_f2 s58_b_f2 s9_f2 s9_b_f2 vdd vss csi_nonoverlap
xintegrator_f2 vin_f vref vout_f ib_f2 s1_f2 s1_b_f2 s23_f2 s23_b_f2 s4_f2 s4_b_f2 s58_f2 s58_b_f2 s9_f2 s9_b_f2 trimf2_0 trimf2_1 trimf2_2 vdd vss csi_integrator

* fine integrator 3
xdriver_f3 ph_s3 ph_r3 ph_d3 ph_p3 s1_f3 s1_b_f3 s23_f3 s23_b_f3 s4_f3 s4_b_f3 s58_f3 s58_b_f3 s9_f3 s9_b_f3 vdd vss csi_nonoverlap
xintegrator_f3 vin_f vref vout_f ib_f3 s1_f3 s1_b_f3 s23_f3 s23_b_f3 s4_f3 s4_b_f3 s58_f3 s58_b_f3 s9_f3 s9_b_f3 trimf3_0 trimf3_1 trimf3_2 vdd vss csi_integrator
.ends bacsint_2r
