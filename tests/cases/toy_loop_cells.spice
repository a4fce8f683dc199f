* toy cells with a known loop: an op-amp of 1000 with poles at 10 kHz and 20 MHz, fed back by 5 k and 20 k
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2f*w*l}
.ends
.subckt csi_bias iref ib0 ib1 ib2 ib3 vdd vss
rref iref vss 50k
.ends
.subckt csi_opamp inp inm out ibias vdd vss
egain first vss inp inm 1000
* the gate capacitance of an input device, which carries the probe current of a cut at the input
cgate inm vss 100f
rfirst first pole1 1k
cfirst pole1 vss 15.915494n
esecond second vss pole1 vss 1
rsecond second pole2 1k
csecond pole2 vss 7.9577472p
ebuffer buffered vss pole2 vss 1
rout buffered out 1
.ends
.subckt csi_integrator vin vref vout ibias s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b trim0 trim1 trim2 vdd vss
xamp vref x out ibias vdd vss csi_opamp
r6 out x 20k
r5 x vref 5k
.ends
