bacsint non-overlap of one driver at its Precharge to Sample edges, with its integrator as load
.include netlist/bacsint.spice

* supply ramp, first Precharge at 310 ns
vsupply vdd 0 pwl(0 0 100n {vdd})
vlogic logic_hi 0 pwl(0 0 100n {vdd})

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

* idle input at the reference, bias for one op-amp
vreference vref_source 0 0.5
rreference vref_source vref 10
ireference 0 iref 10u
rinput vref_source vin 100
xbias iref ib0 ib1 ib2 ib3 vdd 0 csi_bias
rbias_idle0 vdd ib0 60k
rbias_idle2 vdd ib2 60k
rbias_idle3 vdd ib3 60k

* trim code 3
rtrim_high logic_hi trim_high 100
rtrim_low trim_low 0 100

xdriver ph_s ph_r ph_d ph_p s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b vdd 0 csi_nonoverlap
xintegrator vin vref vout ib1 s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b trim_high trim_high trim_low vdd 0 csi_integrator
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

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
cwire_vin vin 0 40f
cwire_vref vref 0 40f
cwire_vout vout 0 40f
cwire_ib1 ib1 0 10f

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
