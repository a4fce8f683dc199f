.subckt csi_nonoverlap_delay a y vdd vss
* two equal long-channel stages set the delay. each edge passes one nmos
* and one pmos of them, so rising and falling delays stay alike when the
* corner shifts the nmos against the pmos. a dummy gate gives the second
* stage the load of the first, and two short inverters restore the edge.
* dlygate4sd3_1 stays out: its pfet fails the model check at ss and -40 c.

XN1 x1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down sets the delay
XP1 x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.05 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up near XN1
XN2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XN1, the load of stage one
XP2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.05 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XP1
XLN vss x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy gate, as XN2
XLP vdd x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.05 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy gate, as XP2
XN3 x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on x2
XP3 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ rise equal to fall
XN4 y x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two gate inputs
XP4 y x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ rise equal to fall
.ends

.subckt csi_nonoverlap_out a y y_b vdd vss wn=0.65 wp=2
* the y path passes an always-on transmission gate where the y_b path has
* an inverter, so both outputs switch after two stages and the nmos and pmos
* of a switch never sit half on together.
XTN a vdd t vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ falling edge as fast as XIP rises
XTP a vss t vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ rising edge as fast as XIN falls
XIN m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slowed to the pass gate rise
XIP m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ sped to the pass gate fall

* output stages
XYN y t vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ fall near 0.5 ns
XYP y t vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ rise equal to fall
XBN y_b m vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ as XYN
XBP y_b m vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ as XYP
.ends

.subckt csi_nonoverlap ph_s ph_r ph_d ph_p s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b vdd vss

* delayed phases
XDS ph_s delayed_s vdd vss csi_nonoverlap_delay
XDR ph_r delayed_r vdd vss csi_nonoverlap_delay
XDD ph_d delayed_d vdd vss csi_nonoverlap_delay
XDP ph_p delayed_p vdd vss csi_nonoverlap_delay

* close on both high, open on the phase alone
XGS ph_s delayed_s vss vss vdd vdd open_s sky130_fd_sc_hd__nand2_1 $ drives one pass gate and inverter
XGR ph_r delayed_r vss vss vdd vdd open_r sky130_fd_sc_hd__nand2_1 $ drives one pass gate and inverter
XGD ph_d delayed_d vss vss vdd vdd open_d sky130_fd_sc_hd__nand2_1 $ drives one pass gate and inverter
XGP ph_p delayed_p vss vss vdd vdd open_p sky130_fd_sc_hd__nand2_1 $ drives one pass gate and inverter

* SW2 and SW3 close when both are low, and open on ph_p alone
XGN ph_p delayed_p vss vss vdd vdd close_n sky130_fd_sc_hd__nor2_1 $ as the nand2_1

* switch drivers
XO1 open_s s1 s1_b vdd vss csi_nonoverlap_out wn=0.65 wp=2 $ 60 fF gates
XO4 open_r s4 s4_b vdd vss csi_nonoverlap_out wn=0.8 wp=2.4 $ 80 fF gates
XO9 open_d s9 s9_b vdd vss csi_nonoverlap_out wn=0.42 wp=1.26 $ 40 fF gates
XO58 open_p s58 s58_b vdd vss csi_nonoverlap_out wn=1.3 wp=4 $ 150 fF gates
* close_n is high while SW2 and SW3 are closed, so the outputs swap
XO23 close_n s23_b s23 vdd vss csi_nonoverlap_out wn=1.3 wp=4 $ 150 fF gates
.ends
