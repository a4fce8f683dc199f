.subckt csi_bias iref ib0 ib1 ib2 ib3 vdd vss
* every device has two fingers of 4 um so that the row can be drawn common
* centroid (ib0 ib1 ib2 ib3 iref iref ib3 ib2 ib1 ib0) between end dummies.
* vdd is not connected inside, because the mirror draws no current of its own.

* reference diode
XMR iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long l for 0.2 % sigma and high rout

* outputs
XM0 ib0 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMR
XM1 ib1 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMR
XM2 ib2 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMR
XM3 ib3 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMR

* end dummies
XMD0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger
XMD1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger

* wire loads
Cref iref vss 10f
C0 ib0 vss 30f
C1 ib1 vss 30f
C2 ib2 vss 30f
C3 ib3 vss 30f
.ends
