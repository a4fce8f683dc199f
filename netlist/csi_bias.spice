.subckt csi_bias iref ib0 ib1 ib2 ib3 vdd vss
* every device is two one-finger units of 4 um, drawn common centroid
* (ib0 ib1 ib2 ib3 iref iref ib3 ib2 ib1 ib0) between end dummies, so the
* units are repeated here as drawn.
* vdd is not connected inside, because the mirror draws no current of its own.

* reference diode
XMRA iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long l for 0.2 % sigma and high rout
XMRB iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit of XMRA

* outputs, each the size of the diode
XM0A ib0 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMRA
XM0B ib0 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMRA
XM1A ib1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMRA
XM1B ib1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMRA
XM2A ib2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMRA
XM2B ib2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMRA
XM3A ib3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMRA
XM3B ib3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMRA

* end dummies
XMD0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger
XMD1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger
.ends
