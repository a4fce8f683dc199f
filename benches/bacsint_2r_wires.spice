* estimated wire loads of the top level of bacsint_2r, node to vss, written by scripts/wire_estimate_2r.py from benches/bacsint_wires.spice (make wire-loads-2r)
* each bank is taken as drawn like the bacsint stack, a phase line as twice its bacsint load,
* vref as twice, and the nets of the comparator, mux and range block as fixed runs
cwire_decision decision vss 30.00f
cwire_decision_b decision_b vss 5.00f
cwire_ib_c0 ib_c0 vss 64.43f
cwire_ib_c1 ib_c1 vss 64.74f
cwire_ib_c2 ib_c2 vss 62.60f
cwire_ib_c3 ib_c3 vss 63.14f
cwire_ib_f0 ib_f0 vss 64.43f
cwire_ib_f1 ib_f1 vss 64.74f
cwire_ib_f2 ib_f2 vss 62.60f
cwire_ib_f3 ib_f3 vss 63.14f
cwire_mux_c mux_c vss 30.00f
cwire_mux_f mux_f vss 30.00f
cwire_ph_d0 ph_d0 vss 21.72f
cwire_ph_d1 ph_d1 vss 46.20f
cwire_ph_d2 ph_d2 vss 41.86f
cwire_ph_d3 ph_d3 vss 65.04f
cwire_ph_p0 ph_p0 vss 22.92f
cwire_ph_p1 ph_p1 vss 39.30f
cwire_ph_p2 ph_p2 vss 42.58f
cwire_ph_p3 ph_p3 vss 56.62f
cwire_ph_r0 ph_r0 vss 18.78f
cwire_ph_r1 ph_r1 vss 43.20f
cwire_ph_r2 ph_r2 vss 39.32f
cwire_ph_r3 ph_r3 vss 62.28f
cwire_ph_s0 ph_s0 vss 16.30f
cwire_ph_s1 ph_s1 vss 39.10f
cwire_ph_s2 ph_s2 vss 32.78f
cwire_ph_s3 ph_s3 vss 58.48f
cwire_rng rng vss 30.00f
cwire_s1_b_c0 s1_b_c0 vss 45.88f
cwire_s1_b_c1 s1_b_c1 vss 46.16f
cwire_s1_b_c2 s1_b_c2 vss 46.44f
cwire_s1_b_c3 s1_b_c3 vss 46.16f
cwire_s1_b_f0 s1_b_f0 vss 45.88f
cwire_s1_b_f1 s1_b_f1 vss 46.16f
cwire_s1_b_f2 s1_b_f2 vss 46.44f
cwire_s1_b_f3 s1_b_f3 vss 46.16f
cwire_s1_c0 s1_c0 vss 36.55f
cwire_s1_c1 s1_c1 vss 36.21f
cwire_s1_c2 s1_c2 vss 36.33f
cwire_s1_c3 s1_c3 vss 36.21f
cwire_s1_f0 s1_f0 vss 36.55f
cwire_s1_f1 s1_f1 vss 36.21f
cwire_s1_f2 s1_f2 vss 36.33f
cwire_s1_f3 s1_f3 vss 36.21f
cwire_s23_b_c0 s23_b_c0 vss 51.11f
cwire_s23_b_c1 s23_b_c1 vss 51.45f
cwire_s23_b_c2 s23_b_c2 vss 51.66f
cwire_s23_b_c3 s23_b_c3 vss 51.45f
cwire_s23_b_f0 s23_b_f0 vss 51.11f
cwire_s23_b_f1 s23_b_f1 vss 51.45f
cwire_s23_b_f2 s23_b_f2 vss 51.66f
cwire_s23_b_f3 s23_b_f3 vss 51.45f
cwire_s23_c0 s23_c0 vss 50.13f
cwire_s23_c1 s23_c1 vss 50.39f
cwire_s23_c2 s23_c2 vss 50.63f
cwire_s23_c3 s23_c3 vss 50.40f
cwire_s23_f0 s23_f0 vss 50.13f
cwire_s23_f1 s23_f1 vss 50.39f
cwire_s23_f2 s23_f2 vss 50.63f
cwire_s23_f3 s23_f3 vss 50.40f
cwire_s4_b_c0 s4_b_c0 vss 50.90f
cwire_s4_b_c1 s4_b_c1 vss 51.62f
cwire_s4_b_c2 s4_b_c2 vss 51.82f
cwire_s4_b_c3 s4_b_c3 vss 51.63f
cwire_s4_b_f0 s4_b_f0 vss 50.90f
cwire_s4_b_f1 s4_b_f1 vss 51.62f
cwire_s4_b_f2 s4_b_f2 vss 51.82f
cwire_s4_b_f3 s4_b_f3 vss 51.63f
cwire_s4_c0 s4_c0 vss 49.68f
cwire_s4_c1 s4_c1 vss 50.71f
cwire_s4_c2 s4_c2 vss 50.90f
cwire_s4_c3 s4_c3 vss 50.72f
cwire_s4_f0 s4_f0 vss 49.68f
cwire_s4_f1 s4_f1 vss 50.71f
cwire_s4_f2 s4_f2 vss 50.90f
cwire_s4_f3 s4_f3 vss 50.72f
cwire_s58_b_c0 s58_b_c0 vss 55.52f
cwire_s58_b_c1 s58_b_c1 vss 56.27f
cwire_s58_b_c2 s58_b_c2 vss 56.44f
cwire_s58_b_c3 s58_b_c3 vss 56.28f
cwire_s58_b_f0 s58_b_f0 vss 55.52f
cwire_s58_b_f1 s58_b_f1 vss 56.27f
cwire_s58_b_f2 s58_b_f2 vss 56.44f
cwire_s58_b_f3 s58_b_f3 vss 56.28f
cwire_s58_c0 s58_c0 vss 54.39f
cwire_s58_c1 s58_c1 vss 55.01f
cwire_s58_c2 s58_c2 vss 55.17f
cwire_s58_c3 s58_c3 vss 55.01f
cwire_s58_f0 s58_f0 vss 54.39f
cwire_s58_f1 s58_f1 vss 55.01f
cwire_s58_f2 s58_f2 vss 55.17f
cwire_s58_f3 s58_f3 vss 55.01f
cwire_s9_b_c0 s9_b_c0 vss 58.76f
cwire_s9_b_c1 s9_b_c1 vss 59.48f
cwire_s9_b_c2 s9_b_c2 vss 59.35f
cwire_s9_b_c3 s9_b_c3 vss 59.28f
cwire_s9_b_f0 s9_b_f0 vss 58.76f
cwire_s9_b_f1 s9_b_f1 vss 59.48f
cwire_s9_b_f2 s9_b_f2 vss 59.35f
cwire_s9_b_f3 s9_b_f3 vss 59.28f
cwire_s9_c0 s9_c0 vss 59.45f
cwire_s9_c1 s9_c1 vss 60.34f
cwire_s9_c2 s9_c2 vss 60.47f
cwire_s9_c3 s9_c3 vss 60.34f
cwire_s9_f0 s9_f0 vss 59.45f
cwire_s9_f1 s9_f1 vss 60.34f
cwire_s9_f2 s9_f2 vss 60.47f
cwire_s9_f3 s9_f3 vss 60.34f
cwire_strobe strobe vss 30.00f
cwire_vin vin vss 106.18f
cwire_vin_f vin_f vss 106.18f
cwire_vout vout vss 34.90f
cwire_vout_c vout_c vss 34.90f
cwire_vout_f vout_f vss 34.90f
cwire_vref vref vss 116.60f
cwire_vth vth vss 30.00f
