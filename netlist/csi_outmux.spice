* csi_outmux output mux of the two-range version, break-before-make transmission gates

.subckt csi_outmux vout_c vout_f vout sel_c sel_f vdd vss

* enables, each gate closes only once the other reads open
* sel_c and sel_f must never rise together from both open, or the pair rings
XEC sel_c open_f vss vss vdd vdd enable_c_b sky130_fd_sc_hd__nand2_1 $ drives one inverter
XEF sel_f open_c vss vss vdd vdd enable_f_b sky130_fd_sc_hd__nand2_1 $ as XEC

* gate drivers, nmos gate first, so that each gate opens nmos then pmos
XDCN gate_c enable_c_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 fF of nmos gate in 0.2 ns
XDCP gate_c enable_c_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise equal to fall
XDCBN gate_c_b gate_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 fF of pmos gate in 0.3 ns
XDCBP gate_c_b gate_c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rise equal to fall
XDFN gate_f enable_f_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XDCN
XDFP gate_f enable_f_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XDCP
XDFBN gate_f_b gate_f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XDCBN
XDFBP gate_f_b gate_f vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XDCBP

* open sense, high once the pmos gate has risen past about 1 V
XSCN sense_c gate_c_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, raises the threshold
XSCP sense_c gate_c_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.36 ps=3.36 $ strong, raises the threshold
XOCN open_c sense_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one nand2 input
XOCP open_c sense_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ rise equal to fall
XSFN sense_f gate_f_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XSCN
XSFP sense_f gate_f_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.36 ps=3.36 $ as XSCP
XOFN open_f sense_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XOCN
XOFP open_f sense_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XOCP

* transmission gates, five times SW4, so that they add a fifth to its resistance
XTCN vout_c gate_c vout vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lower half of the range
XTCP vout_c gate_c_b vout vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ upper half, lvt for ss_cold
XTFN vout_f gate_f vout vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XTCN
XTFP vout_f gate_f_b vout vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XTCP
.ends csi_outmux
