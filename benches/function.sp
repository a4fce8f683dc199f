bacsint function, staircase over every integrator at one trim code
.include netlist/bacsint.spice

* supply ramp, reset held until 300 ns
vsupply vdd 0 pwl(0 0 100n {vdd})
vlogic logic_hi 0 pwl(0 0 100n {vdd})
vreset reset_source 0 pwl(0 0 300n 0 301n {vdd})
rreset reset_source rst_n 100
rcomp logic_hi comp_en 100

* 40 MHz clock, first rising edge after reset at 310.5 ns starts ring state 0
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 11.5n 25n)
rclock clock_source clk 100

* reference, bias current and input through its 100 ohm source, one level a slot from the slot at 510.5 ns:
* the bottom, the top and the bottom again, so that one Read follows a full-scale move each way, then the
* staircase up from the second level
vreference vref_source 0 0.5
rreference vref_source vref 10
ireference 0 iref 7.5u
vinput vsrc 0 pwl(0 0.5
+ 712n 0.500000 713n 0.300000
+ 912n 0.300000 913n 0.500000
+ 1112n 0.500000 1113n 0.486667
+ 1312n 0.486667 1313n 0.473333
+ 1512n 0.473333 1513n 0.460000
+ 1712n 0.460000 1713n 0.446667
+ 1912n 0.446667 1913n 0.433333
+ 2112n 0.433333 2113n 0.420000
+ 2312n 0.420000 2313n 0.406667
+ 2512n 0.406667 2513n 0.393333
+ 2712n 0.393333 2713n 0.380000
+ 2912n 0.380000 2913n 0.366667
+ 3112n 0.366667 3113n 0.353333
+ 3312n 0.353333 3313n 0.340000
+ 3512n 0.340000 3513n 0.326667
+ 3712n 0.326667 3713n 0.313333)
rinput vsrc vin 100

* one trim code on every integrator, 3 unless the bench sets the code of its trim step
.param trim_code=3
.param trim_level0={vdd*(trim_code - 2*floor(trim_code/2))}
.param trim_level1={vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
.param trim_level2={vdd*floor(trim_code/4)}
vtrim0 trim_source0 0 pwl(0 0 100n {trim_level0})
vtrim1 trim_source1 0 pwl(0 0 100n {trim_level1})
vtrim2 trim_source2 0 pwl(0 0 100n {trim_level2})
rtrim0 trim_source0 trim_bit0 100
rtrim1 trim_source1 trim_bit1 100
rtrim2 trim_source2 trim_bit2 100

xdut vin vref vout iref clk rst_n comp_en
+ trim_bit0 trim_bit1 trim_bit2 trim_bit0 trim_bit1 trim_bit2
+ trim_bit0 trim_bit1 trim_bit2 trim_bit0 trim_bit1 trim_bit2
+ vdd 0 bacsint

* ADC sampling capacitor, 2 pF
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* Default truncation tolerance: the routed, extracted sequencer counts every edge with it, and the Read
* spacing check fails a slot of seven or nine cycles. ngspice sets trtol=1 by itself where the sequencer
* is co-simulated, for its XSPICE devices.

* KLU solves the extracted whole IP about 1.5 times faster than the default sparse solver
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vout) v(vsrc) v(vref) v(xdut.ph_r0) v(xdut.ph_r1) v(xdut.ph_r2) v(xdut.ph_r3) i(vsupply)
tran 1n 4.12u 0 5n
wrdata function.dat v(vout) v(vsrc) v(vref) v(xdut.ph_r0) v(xdut.ph_r1) v(xdut.ph_r2) v(xdut.ph_r3) i(vsupply)
.endc
.end
