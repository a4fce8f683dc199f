* toy cells with a known gain: the output follows vref + (5.5 - 0.45 code) (vref - vin) while sw4 is closed
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2f*w*l}
.ends
.subckt csi_bias iref ib0 ib1 ib2 ib3 vdd vss
rref iref vss 50k
rout0 ib0 vss 1meg
rout1 ib1 vss 1meg
rout2 ib2 vss 1meg
rout3 ib3 vss 1meg
.ends
.subckt csi_nonoverlap ph_s ph_r ph_d ph_p s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b vdd vss
ein s4 vss ph_r vss 1
rload ph_r vss 1meg
rs1 s1 vss 1meg
rs1b s1_b vss 1meg
rs23 s23 vss 1meg
rs23b s23_b vss 1meg
rs4b s4_b vss 1meg
rs58 s58 vss 1meg
rs58b s58_b vss 1meg
rs9 s9 vss 1meg
rs9b s9_b vss 1meg
.ends
.subckt csi_integrator vin vref vout ibias s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b trim0 trim1 trim2 vdd vss
bgain out vss v = v(vref) + (5.5 - 0.45*(v(trim0) + 2*v(trim1) + 4*v(trim2))/1.8) * (v(vref) - v(vin))
sread out vout s4 vss read
.model read sw vt=0.9 vh=0.1 ron=10 roff=1g
.ends
