Design failures
===============

Each failure met while building bacsint is kept here with its cause and its fix. Figures name the run that showed them, and every run so far is of the schematic.

Delay lines of standard cells made every clocked bench slow
------------------------------------------------------------

The first non-overlap driver built its 5 ns delay from chains of fifteen sky130_fd_sc_hd delay buffers, four chains a driver. Those chains held about 1800 of the 3300 transistors of the whole IP, and 500 ns of the function deck took 4 min 23 s at tt. With a stand-in of two long-channel inverters a chain the same 500 ns took 39 s. The delay is now two long-channel inverters a chain, with a dummy gate load and two restoring inverters (10 transistors), and the whole function deck of 3.9 us takes 689 s at tt with `trtol=1` (CI run of commit de000d9). In a scratch bench of the driver alone (schematic, ss and ff at 1.62 V, -40 C and 1.98 V, 105 C with typical passives) the gap moved from 5.1, 8.5 and 3.9 ns to 4.8, 7.0 and 3.9 ns at tt, ss and ff.

sky130_fd_sc_hd__dlygate4sd3_1 stops transients at ss and -40 C
-----------------------------------------------------------------

The kit's model check of this cell's pfet_01v8_hvt (0.42 um by 0.5 um) is fatal at ss and -40 C ("Dsub negative, Pclm not positive"), and the whole transient aborts. The driver does not use it, the synthesised sequencer holds no delay cell, and the flow's configuration lists the three dlygate cells as DONT_USE.

The sequencer counter stepped twice on one clock edge
-------------------------------------------------------

With `tran 1n` at the default truncation tolerance, a counter flop whose output feeds back to its own input through one gate toggled twice on one edge, about once in 80 edges, so a slot lasted seven cycles (scratch decks of the sequencer alone at tt, schematic). A 0.1 ns step counted every edge correctly, so the error is numerical and not a hold failure. Every deck that clocks the sequencer sets `.options trtol=1`, at about 50 % more run time.

Noise integrated at the op-amp output counted the nulling resistor to 10 GHz
----------------------------------------------------------------------------

The first noise bench integrated the output-node density of the op-amp from 1 kHz to 10 GHz and gave 649 uV at 105 C (tt), above the 600 uV limit. Most of it lay above 100 MHz, from the nulling resistor and the output stage, which the switches and C filter before any charge is stored. The bench now takes the density across the integrating capacitor, whose charge is what the Read output carries, and gives 303 uV at tt and 105 C (noise bench of the schematic).

The Sample loop gain starts below one
-------------------------------------

With Ri on X, the feedback factor of the Sample phase is a high-pass at 1/(2 pi Ri C), about 3.6 MHz, so the loop gain rises through one before it falls again near 27 MHz. The phase-margin measurement first refused such a loop. It now judges every crossing down through one and keeps the worst.

A short reset made the offset bench measure start-up
----------------------------------------------------

To save run time the offset bench once ramped the supply in 50 ns and released reset at 100 ns. Integrator 1, which precharges in the first slot, then read about 0.9 mV away from the other three at every seed, and the spread at tt rose from 0.07 to 0.24 mV to about 1.1 mV (offset bench of the schematic, eight seeds at tt). The bias mirror and the op-amps had not settled by that first Precharge. The bench again ramps for 100 ns and holds reset until 300 ns, as the other clocked benches do.
