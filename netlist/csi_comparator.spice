* csi_comparator clocked range comparator, strongarm latch and set-reset latch

.subckt csi_comparator inp inn clk q qb vdd vss

* input pair and tail
XMIP dp inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/id near 17 at 10 uA, 3 mV sigma vt
XMIN dn inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMIP
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 20 uA, weak so that the drains fall over about 3 ns: the pair's kickback then reaches the 1.5 kohm bus as a small current, and the offset it causes against the stiff threshold stays near 5 mV (28 mV with a 70 uA tail)

* cross-coupled latch
XMLP xp xn dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, divided by the pair gain
XMLN xn xp dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMLP
XMUP xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerates once the outputs fall a vt
XMUN xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMUP

* reset to vdd while clk is low
XMRXP xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores xp within the low strobe
XMRXN xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMRXP
XMRDP dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the memory of the last decision
XMRDN dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMRDP

* output buffers, so that the set-reset latch state never loads xp and xn unequally
* (the nand2 inputs of a first cut gave 3 mV of hysteresis)
XBNP sp xp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ threshold near 0.7 V, under the common-mode dip
XBPP sp xp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, drives one nor2 input
XBNN sn xn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ as XBNP
XBPN sn xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XBPP

* set-reset latch, sp high sets q
XSQB sp q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1 $ holds while sp and sn are low
XSQ sn qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1 $ as XSQB
.ends csi_comparator
