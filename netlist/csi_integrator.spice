* csi_integrator offset-compensated charge integrator

.include csi_opamp.spice

.subckt csi_integrator vin vref vout ibias s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b trim0 trim1 trim2 vdd vss

XOP vref x out ibias vdd vss csi_opamp

* integrating capacitor, 2 pf as two units under the generator's 30 um limit
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC2 a b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ri trim chain, rnom 19.31 kohm set from the measured gain of the extracted integrator at code 3 and
* 7.5 uA op-amp units, the one bias point of both tops
* binary steps of 13.4 % of rnom, so that a code is left at both ends on silicon
* res_high_po w 1.41 is 230.7 ohm per um plus a 221 ohm head
XRT2 vin rt2 vss sky130_fd_pr__res_high_po w=1.41 l=43.81
XRT1 rt2 rt1 vss sky130_fd_pr__res_high_po w=1.41 l=21.42
XRT0 rt1 rt0 vss sky130_fd_pr__res_high_po w=1.41 l=10.23
XRI rt0 ri vss sky130_fd_pr__res_high_po w=1.41 l=48.47

* trim shorts, 50 ohm each, closed while the bit is low
XMT2 vin trim2_b rt2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT1 rt2 trim1_b rt1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT0 rt1 trim0_b rt0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trim inverters
XMI2P trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1P trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI0P trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI0N trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sw1, ri to x, about 200 ohm near 0.5 V
XMS1N ri s1 x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1P ri s1_b x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sw1 dummy, half size on x, driven in antiphase
XMS1DN x s1_b x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1DP x s1 x vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sw2 b to out and sw3 a to x
XMS2N b s23 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P b s23_b out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3N a s23 x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3P a s23_b x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sw4 out to the adc bus, pmos doubled for the upper half of the range
XMS4N out s4 vout vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4P out s4_b vout vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* r5 and r6 from one 5 kohm unit
XR5 x r5 vss sky130_fd_pr__res_high_po w=1.41 l=20.47
XR6A out r6a vss sky130_fd_pr__res_high_po w=1.41 l=20.47
XR6B r6a r6b vss sky130_fd_pr__res_high_po w=1.41 l=20.47
XR6C r6b r6c vss sky130_fd_pr__res_high_po w=1.41 l=20.47
XR6D r6c r6 vss sky130_fd_pr__res_high_po w=1.41 l=20.47

* sw5 at the vref end, four times sw6 so that ron6 / ron5 = 4
XMS5N r5 s58 vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5P r5 s58_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6N r6 s58 x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6P r6 s58_b x vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sw6 dummy, half size on x
XMS6DN x s58_b x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS6DP x s58 x vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sw7 a to out and sw8 b to vref
XMS7N a s58 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS7P a s58_b out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS8N b s58 vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS8P b s58_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sw9 a to b
XMS9N a s9 b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS9P a s9_b b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58


.ends csi_integrator
