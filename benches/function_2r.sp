bacsint_2r function, a staircase over both ranges at one trim code
.include netlist/bacsint_2r.spice

* supply ramp, reset held until 300 ns
vsupply vdd 0 pwl(0 0 100n {vdd})
vlogic logic_hi 0 pwl(0 0 100n {vdd})
vreset reset_source 0 pwl(0 0 300n 0 301n {vdd})
rreset reset_source rst_n 100
rcomp logic_hi comp_en 100

* 40 MHz clock, first rising edge after reset at 310.5 ns starts ring state 0
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 11.5n 25n)
rclock clock_source clk 100

* reference, range threshold and bias current; the two bank mirrors take 7.5 uA each
vreference vref_source 0 0.5
rreference vref_source vref 10
vthreshold vth_source 0 1.25
rthreshold vth_source vth 100
ireference 0 iref 15u

* Inputs through their 100 ohm sources, one level a slot from the slot at 510.5 ns: four fine levels, four
* coarse ones, then four fine ones (the first near the top). The coarse levels run from just past the
* threshold to the top and back to just past it, so that one Read follows a full-scale move of the coarse
* range each way. Every fine output stays 20 mV from the threshold at gains of 3.6 to 4.3, the span of the
* corners, so that the comparator's offset cannot move a Read to the other range. vin_f is the external
* amplifier's output, VREF - 16 (VREF - vin) clipped at 0 V.
vinput vsrc 0 pwl(0 0.499000
+ 712n 0.499000 713n 0.496000
+ 912n 0.496000 913n 0.492500
+ 1112n 0.492500 1113n 0.489500
+ 1312n 0.489500 1313n 0.486500
+ 1512n 0.486500 1513n 0.300000
+ 1712n 0.300000 1713n 0.486000
+ 1912n 0.486000 1913n 0.390000
+ 2112n 0.390000 2113n 0.489500
+ 2312n 0.489500 2313n 0.498000
+ 2512n 0.498000 2513n 0.494500
+ 2712n 0.494500 2713n 0.491000)
rinput vsrc vin 100
vinput_f vsrc_f 0 pwl(0 0.484000
+ 712n 0.484000 713n 0.436000
+ 912n 0.436000 913n 0.380000
+ 1112n 0.380000 1113n 0.332000
+ 1312n 0.332000 1313n 0.284000
+ 1512n 0.284000 1513n 0.000000
+ 1712n 0.000000 1713n 0.276000
+ 1912n 0.276000 1913n 0.000000
+ 2112n 0.000000 2113n 0.332000
+ 2312n 0.332000 2313n 0.468000
+ 2512n 0.468000 2513n 0.412000
+ 2712n 0.412000 2713n 0.356000)
rinput_f vsrc_f vin_f 100

* one trim code on every integrator of both banks, 3 unless the bench sets the code of its trim step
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

xdut vin vin_f vth vref vout rng iref clk rst_n comp_en
+ trim_bit0 trim_bit1 trim_bit2 trim_bit0 trim_bit1 trim_bit2
+ trim_bit0 trim_bit1 trim_bit2 trim_bit0 trim_bit1 trim_bit2
+ trim_bit0 trim_bit1 trim_bit2 trim_bit0 trim_bit1 trim_bit2
+ trim_bit0 trim_bit1 trim_bit2 trim_bit0 trim_bit1 trim_bit2
+ vdd 0 bacsint_2r

* ADC sampling capacitor, 2 pF, and the range flag's receiving gate
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrng_load rng 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vout) v(vsrc) v(vsrc_f) v(vref) v(vth) v(rng) v(xdut.vout_f) v(xdut.strobe) v(xdut.ph_r0) v(xdut.ph_r1) v(xdut.ph_r2) v(xdut.ph_r3) i(vsupply)
tran 1n 3.11u 0 5n
wrdata function_2r.dat v(vout) v(vsrc) v(vsrc_f) v(vref) v(vth) v(rng) v(xdut.vout_f) v(xdut.strobe) v(xdut.ph_r0) v(xdut.ph_r1) v(xdut.ph_r2) v(xdut.ph_r3) i(vsupply)
.endc
.end
