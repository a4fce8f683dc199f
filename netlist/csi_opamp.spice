* csi_opamp two-stage miller op-amp

.subckt csi_opamp inp inm out ibias vdd vss

* bias diode, one unit, 7.5 uA in both tops (sized at 10 uA, gm/id 12), l 1 for mirror accuracy
XM8 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* tail, 14 units, 105 uA
XM5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=210 l=1 nf=14 ad=60.9 as=60.9 pd=420.6 ps=420.6

* input pair, gm/id 14 for en, area 240 um2 for sigma(vos)
* the pair's nwell goes to vdd, so body effect lifts the tail and leaves more vsd above the mirror
XM1 mir inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=69.6 as=69.6 pd=480.6 ps=480.6
XM2 n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=69.6 as=69.6 pd=480.6 ps=480.6

* mirror load, gm/id 8 at l 2 keeps its noise and offset share low
XM3 mir mir vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 n1 mir vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* second stage, gm/id 10 for 1.3 mS, vgs matched to the mirror
XM6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=26 l=1 nf=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
* second stage load, 13 units, 97.5 uA, gm/id 12 at 10 uA units for 0.25 V of headroom
XM7 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=195 l=1 nf=13 ad=56.55 as=56.55 pd=390.6 ps=390.6

* miller cap 4.2 pf for gbw near 33 mhz as four mim units, nulling resistor near (cc + cl) / (gm6 cc)
XCC1 n1 zero sky130_fd_pr__cap_mim_m3_1 w=22.77 l=22.77
XCC2 n1 zero sky130_fd_pr__cap_mim_m3_1 w=22.77 l=22.77
XCC3 n1 zero sky130_fd_pr__cap_mim_m3_1 w=22.77 l=22.77
XCC4 n1 zero sky130_fd_pr__cap_mim_m3_1 w=22.77 l=22.77
XRZ zero out vss sky130_fd_pr__res_high_po w=1.41 l=4


.ends csi_opamp
