* wire loads of the top level of bacsint, node to vss, spliced into the bacsint subcircuit by the
* benches of signoff/bacsint.toml; the leaves' own wiring comes from their extraction
* written by scripts/wire_loads.py; these first values are the estimates of the schematic
* (buses of about 400 um past the four integrators) until the macro's extraction replaces them
cwire_vin vin vss 40f
cwire_vref vref vss 40f
cwire_vout vout vss 40f
cwire_ib0 ib0 vss 10f
cwire_ph_s0 ph_s0 vss 5f
cwire_ph_r0 ph_r0 vss 5f
cwire_ph_d0 ph_d0 vss 5f
cwire_ph_p0 ph_p0 vss 5f
cwire_s1_0 s1_0 vss 3f
cwire_s1_b_0 s1_b_0 vss 3f
cwire_s23_0 s23_0 vss 3f
cwire_s23_b_0 s23_b_0 vss 3f
cwire_s4_0 s4_0 vss 3f
cwire_s4_b_0 s4_b_0 vss 3f
cwire_s58_0 s58_0 vss 3f
cwire_s58_b_0 s58_b_0 vss 3f
cwire_s9_0 s9_0 vss 3f
cwire_s9_b_0 s9_b_0 vss 3f
cwire_ib1 ib1 vss 10f
cwire_ph_s1 ph_s1 vss 5f
cwire_ph_r1 ph_r1 vss 5f
cwire_ph_d1 ph_d1 vss 5f
cwire_ph_p1 ph_p1 vss 5f
cwire_s1_1 s1_1 vss 3f
cwire_s1_b_1 s1_b_1 vss 3f
cwire_s23_1 s23_1 vss 3f
cwire_s23_b_1 s23_b_1 vss 3f
cwire_s4_1 s4_1 vss 3f
cwire_s4_b_1 s4_b_1 vss 3f
cwire_s58_1 s58_1 vss 3f
cwire_s58_b_1 s58_b_1 vss 3f
cwire_s9_1 s9_1 vss 3f
cwire_s9_b_1 s9_b_1 vss 3f
cwire_ib2 ib2 vss 10f
cwire_ph_s2 ph_s2 vss 5f
cwire_ph_r2 ph_r2 vss 5f
cwire_ph_d2 ph_d2 vss 5f
cwire_ph_p2 ph_p2 vss 5f
cwire_s1_2 s1_2 vss 3f
cwire_s1_b_2 s1_b_2 vss 3f
cwire_s23_2 s23_2 vss 3f
cwire_s23_b_2 s23_b_2 vss 3f
cwire_s4_2 s4_2 vss 3f
cwire_s4_b_2 s4_b_2 vss 3f
cwire_s58_2 s58_2 vss 3f
cwire_s58_b_2 s58_b_2 vss 3f
cwire_s9_2 s9_2 vss 3f
cwire_s9_b_2 s9_b_2 vss 3f
cwire_ib3 ib3 vss 10f
cwire_ph_s3 ph_s3 vss 5f
cwire_ph_r3 ph_r3 vss 5f
cwire_ph_d3 ph_d3 vss 5f
cwire_ph_p3 ph_p3 vss 5f
cwire_s1_3 s1_3 vss 3f
cwire_s1_b_3 s1_b_3 vss 3f
cwire_s23_3 s23_3 vss 3f
cwire_s23_b_3 s23_b_3 vss 3f
cwire_s4_3 s4_3 vss 3f
cwire_s4_b_3 s4_b_3 vss 3f
cwire_s58_3 s58_3 vss 3f
cwire_s58_b_3 s58_b_3 vss 3f
cwire_s9_3 s9_3 vss 3f
cwire_s9_b_3 s9_b_3 vss 3f
