bacsint non-overlap of one driver alone at its Precharge to Sample edges, with its switch gates as load

* supply ramp, first Precharge at 310 ns
vsupply vdd 0 pwl(0 0 100n {vdd})

* phases as a kit flip-flop drives them: 0.2 ns edges through 1 kohm, 5 fF of wire
* ph_p falls 150 ns into its slot, and every other phase changes on a slot edge
vph_p ph_p_source 0 pulse(0 {vdd} 310n 0.2n 0.2n 149.8n 800n)
rph_p ph_p_source ph_p 1k
cwire_ph_p ph_p 0 5f
vph_s ph_s_source 0 pulse(0 {vdd} 510n 0.2n 0.2n 199.8n 800n)
rph_s ph_s_source ph_s 1k
cwire_ph_s ph_s 0 5f
vph_r ph_r_source 0 pulse(0 {vdd} 710n 0.2n 0.2n 199.8n 800n)
rph_r ph_r_source ph_r 1k
cwire_ph_r ph_r 0 5f
vph_d ph_d_source 0 pulse({vdd} 0 310n 0.2n 0.2n 599.8n 800n)
rph_d ph_d_source ph_d 1k
cwire_ph_d ph_d 0 5f

xdriver ph_s ph_r ph_d ph_p s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b vdd 0 csi_nonoverlap

* switch gates of csi_integrator, the same transistors as its schematic, so that each gate
* loads its drive with its channel charge as well; every channel sits at the 0.5 V reference
vchannel channel 0 0.5
xs1n channel s1 channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1p channel s1_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1dn channel s1_b channel 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1dp channel s1 channel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n channel s23 channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2p channel s23_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3n channel s23 channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3p channel s23_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4n channel s4 channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4p channel s4_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs5n channel s58 channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs5p channel s58_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs6n channel s58 channel 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6p channel s58_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6dn channel s58_b channel 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6dp channel s58 channel vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7n channel s58 channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs7p channel s58_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs8n channel s58 channel 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8p channel s58_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs9n channel s9 channel 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs9p channel s9_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads as in the IP
cwire_s1 s1 0 3f
cwire_s1_b s1_b 0 3f
cwire_s23 s23 0 3f
cwire_s23_b s23_b 0 3f
cwire_s4 s4 0 3f
cwire_s4_b s4_b 0 3f
cwire_s58 s58 0 3f
cwire_s58_b s58_b 0 3f
cwire_s9 s9 0 3f
cwire_s9_b s9_b 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(s58) v(s58_b) v(s23) v(s23_b) v(s1) v(s1_b)
* edges are measured here, so the step is held to 0.2 ns
tran 0.2n 1.35u 0 0.2n
wrdata nonoverlap.dat v(s58) v(s58_b) v(s23) v(s23_b) v(s1) v(s1_b)
.endc
.end
