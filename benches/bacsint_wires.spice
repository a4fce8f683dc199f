* wire loads of the top level of bacsint, node to vss, written by scripts/wire_loads.py from the extraction of build/layout/bacsint.gds (make wire-loads)
* each is the net's capacitance in the extracted macro less what the extractions of its leaves hold,
* and the benches of signoff/bacsint.toml splice them into the bacsint schematic
cwire_ib0 ib0 vss 64.43f
cwire_ib1 ib1 vss 64.74f
cwire_ib2 ib2 vss 62.60f
cwire_ib3 ib3 vss 63.14f
cwire_ph_d0 ph_d0 vss 10.86f
cwire_ph_d1 ph_d1 vss 23.10f
cwire_ph_d2 ph_d2 vss 20.93f
cwire_ph_d3 ph_d3 vss 32.52f
cwire_ph_p0 ph_p0 vss 11.46f
cwire_ph_p1 ph_p1 vss 19.65f
cwire_ph_p2 ph_p2 vss 21.29f
cwire_ph_p3 ph_p3 vss 28.31f
cwire_ph_r0 ph_r0 vss 9.39f
cwire_ph_r1 ph_r1 vss 21.60f
cwire_ph_r2 ph_r2 vss 19.66f
cwire_ph_r3 ph_r3 vss 31.14f
cwire_ph_s0 ph_s0 vss 8.15f
cwire_ph_s1 ph_s1 vss 19.55f
cwire_ph_s2 ph_s2 vss 16.39f
cwire_ph_s3 ph_s3 vss 29.24f
cwire_s1_0 s1_0 vss 36.55f
cwire_s1_1 s1_1 vss 36.21f
cwire_s1_2 s1_2 vss 36.33f
cwire_s1_3 s1_3 vss 36.21f
cwire_s1_b_0 s1_b_0 vss 45.88f
cwire_s1_b_1 s1_b_1 vss 46.16f
cwire_s1_b_2 s1_b_2 vss 46.44f
cwire_s1_b_3 s1_b_3 vss 46.16f
cwire_s23_0 s23_0 vss 50.13f
cwire_s23_1 s23_1 vss 50.39f
cwire_s23_2 s23_2 vss 50.63f
cwire_s23_3 s23_3 vss 50.40f
cwire_s23_b_0 s23_b_0 vss 51.11f
cwire_s23_b_1 s23_b_1 vss 51.45f
cwire_s23_b_2 s23_b_2 vss 51.66f
cwire_s23_b_3 s23_b_3 vss 51.45f
cwire_s4_0 s4_0 vss 49.68f
cwire_s4_1 s4_1 vss 50.71f
cwire_s4_2 s4_2 vss 50.90f
cwire_s4_3 s4_3 vss 50.72f
cwire_s4_b_0 s4_b_0 vss 50.90f
cwire_s4_b_1 s4_b_1 vss 51.62f
cwire_s4_b_2 s4_b_2 vss 51.82f
cwire_s4_b_3 s4_b_3 vss 51.63f
cwire_s58_0 s58_0 vss 54.39f
cwire_s58_1 s58_1 vss 55.01f
cwire_s58_2 s58_2 vss 55.17f
cwire_s58_3 s58_3 vss 55.01f
cwire_s58_b_0 s58_b_0 vss 55.52f
cwire_s58_b_1 s58_b_1 vss 56.27f
cwire_s58_b_2 s58_b_2 vss 56.44f
cwire_s58_b_3 s58_b_3 vss 56.28f
cwire_s9_0 s9_0 vss 59.45f
cwire_s9_1 s9_1 vss 60.34f
cwire_s9_2 s9_2 vss 60.47f
cwire_s9_3 s9_3 vss 60.34f
cwire_s9_b_0 s9_b_0 vss 58.76f
cwire_s9_b_1 s9_b_1 vss 59.48f
cwire_s9_b_2 s9_b_2 vss 59.35f
cwire_s9_b_3 s9_b_3 vss 59.28f
cwire_vin vin vss 106.18f
cwire_vout vout vss 34.90f
cwire_vref vref vss 58.30f
