bacsint non-overlap of the Precharge to Sample switch edges, idle input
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

* idle input at the reference
vreference vref_source 0 0.5
rreference vref_source vref 10
ireference 0 iref 10u
rinput vref_source vin 100

* trim code 3
rtrim_high logic_hi trim_high 100
rtrim_low trim_low 0 100

xdut vin vref vout iref clk rst_n comp_en
+ trim_high trim_high trim_low trim_high trim_high trim_low
+ trim_high trim_high trim_low trim_high trim_high trim_low
+ vdd 0 bacsint

xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* a counter flop toggled twice on one clock edge at the default truncation tolerance
.options trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.s58_0) v(xdut.s58_b_0) v(xdut.s23_0) v(xdut.s23_b_0) v(xdut.s1_0) v(xdut.s1_b_0)
+ v(xdut.s58_1) v(xdut.s58_b_1) v(xdut.s23_1) v(xdut.s23_b_1) v(xdut.s1_1) v(xdut.s1_b_1)
+ v(xdut.s58_2) v(xdut.s58_b_2) v(xdut.s23_2) v(xdut.s23_b_2) v(xdut.s1_2) v(xdut.s1_b_2)
+ v(xdut.s58_3) v(xdut.s58_b_3) v(xdut.s23_3) v(xdut.s23_b_3) v(xdut.s1_3) v(xdut.s1_b_3)
* edges are measured here, so the step is held to 0.2 ns
tran 0.2n 1.33u 0 0.2n
wrdata nonoverlap.dat v(xdut.s58_0) v(xdut.s58_b_0) v(xdut.s23_0) v(xdut.s23_b_0) v(xdut.s1_0) v(xdut.s1_b_0)
+ v(xdut.s58_1) v(xdut.s58_b_1) v(xdut.s23_1) v(xdut.s23_b_1) v(xdut.s1_1) v(xdut.s1_b_1)
+ v(xdut.s58_2) v(xdut.s58_b_2) v(xdut.s23_2) v(xdut.s23_b_2) v(xdut.s1_2) v(xdut.s1_b_2)
+ v(xdut.s58_3) v(xdut.s58_b_3) v(xdut.s23_3) v(xdut.s23_b_3) v(xdut.s1_3) v(xdut.s1_b_3)
.endc
.end
