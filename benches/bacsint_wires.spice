* wire loads of the top level of bacsint, node to vss, written by scripts/wire_loads.py from the extraction of build/layout/bacsint.gds (make wire-loads)
* each is the net's capacitance in the extracted macro less what the extractions of its leaves hold,
* and the benches of signoff/bacsint.toml splice them into the bacsint schematic
cwire_ib0 ib0 vss 119.79f
cwire_ib1 ib1 vss 117.59f
cwire_ib2 ib2 vss 118.32f
cwire_ib3 ib3 vss 122.05f
cwire_ph_d0 ph_d0 vss 8.59f
cwire_ph_d1 ph_d1 vss 23.02f
cwire_ph_d2 ph_d2 vss 37.64f
cwire_ph_d3 ph_d3 vss 51.89f
cwire_ph_p0 ph_p0 vss 7.37f
cwire_ph_p1 ph_p1 vss 21.99f
cwire_ph_p2 ph_p2 vss 36.79f
cwire_ph_p3 ph_p3 vss 42.40f
cwire_ph_r0 ph_r0 vss 7.29f
cwire_ph_r1 ph_r1 vss 21.92f
cwire_ph_r2 ph_r2 vss 36.72f
cwire_ph_r3 ph_r3 vss 51.15f
cwire_ph_s0 ph_s0 vss 8.20f
cwire_ph_s1 ph_s1 vss 20.70f
cwire_ph_s2 ph_s2 vss 35.35f
cwire_ph_s3 ph_s3 vss 49.57f
cwire_s1_0 s1_0 vss 29.92f
cwire_s1_1 s1_1 vss 30.01f
cwire_s1_2 s1_2 vss 30.01f
cwire_s1_3 s1_3 vss 30.01f
cwire_s1_b_0 s1_b_0 vss 37.58f
cwire_s1_b_1 s1_b_1 vss 37.66f
cwire_s1_b_2 s1_b_2 vss 37.66f
cwire_s1_b_3 s1_b_3 vss 37.66f
cwire_s23_0 s23_0 vss 38.86f
cwire_s23_1 s23_1 vss 38.94f
cwire_s23_2 s23_2 vss 38.94f
cwire_s23_3 s23_3 vss 38.94f
cwire_s23_b_0 s23_b_0 vss 40.76f
cwire_s23_b_1 s23_b_1 vss 40.84f
cwire_s23_b_2 s23_b_2 vss 40.84f
cwire_s23_b_3 s23_b_3 vss 40.84f
cwire_s4_0 s4_0 vss 43.26f
cwire_s4_1 s4_1 vss 44.04f
cwire_s4_2 s4_2 vss 44.04f
cwire_s4_3 s4_3 vss 44.04f
cwire_s4_b_0 s4_b_0 vss 43.90f
cwire_s4_b_1 s4_b_1 vss 44.31f
cwire_s4_b_2 s4_b_2 vss 44.31f
cwire_s4_b_3 s4_b_3 vss 44.31f
cwire_s58_0 s58_0 vss 45.25f
cwire_s58_1 s58_1 vss 45.45f
cwire_s58_2 s58_2 vss 45.45f
cwire_s58_3 s58_3 vss 45.45f
cwire_s58_b_0 s58_b_0 vss 45.93f
cwire_s58_b_1 s58_b_1 vss 46.27f
cwire_s58_b_2 s58_b_2 vss 46.27f
cwire_s58_b_3 s58_b_3 vss 46.27f
cwire_s9_0 s9_0 vss 50.56f
cwire_s9_1 s9_1 vss 51.02f
cwire_s9_2 s9_2 vss 51.02f
cwire_s9_3 s9_3 vss 51.02f
cwire_s9_b_0 s9_b_0 vss 52.80f
cwire_s9_b_1 s9_b_1 vss 53.19f
cwire_s9_b_2 s9_b_2 vss 53.19f
cwire_s9_b_3 s9_b_3 vss 53.19f
cwire_vin vin vss 53.36f
cwire_vout vout vss 40.62f
cwire_vref vref vss 63.24f
