bacsint linearity of one integrator, one level each rotation at trim code 3
* integrator 1 is the first armed after reset, so it samples level j in ring state 1 + 4 j

* supply ramp, reset held until 300 ns
vsupply vdd 0 pwl(0 0 100n {vdd})
vlogic logic_hi 0 pwl(0 0 100n {vdd})
vreset reset_source 0 pwl(0 0 300n 0 301n {vdd})
rreset reset_source rst_n 100
rcomp logic_hi comp_en 100

* 40 MHz clock, first rising edge after reset at 310.5 ns starts ring state 0
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 11.5n 25n)
rclock clock_source clk 100

* reference, bias current and input staircase through its 100 ohm source
vreference vref_source 0 0.5
rreference vref_source vref 10
ireference 0 iref 10u
vinput vsrc 0 pwl(0 0.5
+ 1312n 0.500000 1313n 0.486667
+ 2112n 0.486667 2113n 0.473333
+ 2912n 0.473333 2913n 0.460000
+ 3712n 0.460000 3713n 0.446667
+ 4512n 0.446667 4513n 0.433333
+ 5312n 0.433333 5313n 0.420000
+ 6112n 0.420000 6113n 0.406667
+ 6912n 0.406667 6913n 0.393333
+ 7712n 0.393333 7713n 0.380000
+ 8512n 0.380000 8513n 0.366667
+ 9312n 0.366667 9313n 0.353333
+ 10112n 0.353333 10113n 0.340000
+ 10912n 0.340000 10913n 0.326667
+ 11712n 0.326667 11713n 0.313333
+ 12512n 0.313333 12513n 0.300000)
rinput vsrc vin 100

* trim code 3
rtrim_high logic_hi trim_high 100
rtrim_low trim_low 0 100

xsequencer clk rst_n comp_en ph_s0 ph_s1 ph_s2 ph_s3 ph_r0 ph_r1 ph_r2 ph_r3 ph_d0 ph_d1 ph_d2 ph_d3 ph_p0 ph_p1 ph_p2 ph_p3 vdd 0 csi_sequencer
xbias iref ib0 ib1 ib2 ib3 vdd 0 csi_bias
xdriver ph_s1 ph_r1 ph_d1 ph_p1 s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b vdd 0 csi_nonoverlap
xdut vin vref vout ib1 s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b trim_high trim_high trim_low vdd 0 csi_integrator

* the other three integrators stand as their bias and switch-driver loads
rbias_idle0 vdd ib0 60k
rbias_idle2 vdd ib2 60k
rbias_idle3 vdd ib3 60k
cphase_s0 ph_s0 0 10f
cphase_s1 ph_s1 0 10f
cphase_s2 ph_s2 0 10f
cphase_s3 ph_s3 0 10f
cphase_r0 ph_r0 0 10f
cphase_r1 ph_r1 0 10f
cphase_r2 ph_r2 0 10f
cphase_r3 ph_r3 0 10f
cphase_d0 ph_d0 0 10f
cphase_d1 ph_d1 0 10f
cphase_d2 ph_d2 0 10f
cphase_d3 ph_d3 0 10f
cphase_p0 ph_p0 0 10f
cphase_p1 ph_p1 0 10f
cphase_p2 ph_p2 0 10f
cphase_p3 ph_p3 0 10f

* wire loads of the switch drive nets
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

* ADC sampling capacitor, 2 pF
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* a counter flop toggled twice on one clock edge at the default truncation tolerance
.options trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vout) v(vsrc) v(vref) v(ph_r1)
tran 1n 12.87u 0 5n
wrdata inl.dat v(vout) v(vsrc) v(vref) v(ph_r1)
.endc
.end
