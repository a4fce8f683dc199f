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

The routed sequencer that the macro holds does not show it. Its extraction, clocked alone through 100 ohm at the default truncation tolerance with 50 fF on every phase, put all 125 phase edges of 256 clock edges on the right clock edge (scratch deck of 6.7 us at tt, 679 s), and a scratch copy of the sequencer bench at the default tolerance found no wrong edge at tt (extracted sequencer). The whole extracted macro at the default tolerance ran its function deck in 480 s against 1012 s with `trtol=1`, every slot lasted 200 ns, and every Read lay within 0.35 mV of the run at `trtol=1` (error_mv 2.731 against 2.427 mV; scratch copies of commit 150497a at tt, extracted macro). The function deck therefore runs at the default tolerance, and its Read spacing check fails any slot of seven or nine cycles. The sequencer bench keeps `trtol=1`, because it measures edge times and the default tolerance moved its mean clock-to-phase delay by 0.11 ns.

Noise integrated at the op-amp output counted the nulling resistor to 10 GHz
----------------------------------------------------------------------------

The first noise bench integrated the output-node density of the op-amp from 1 kHz to 10 GHz and gave 649 uV at 105 C (tt), above the 600 uV limit. Most of it lay above 100 MHz, from the nulling resistor and the output stage, which the switches and C filter before any charge is stored. The bench now takes the density across the integrating capacitor, whose charge is what the Read output carries, and gives 303 uV at tt and 105 C (noise bench of the schematic).

The Sample loop gain starts below one
-------------------------------------

With Ri on X, the feedback factor of the Sample phase is a high-pass at 1/(2 pi Ri C), about 3.6 MHz, so the loop gain rises through one before it falls again near 27 MHz. The phase-margin measurement first refused such a loop. It now judges every crossing down through one and keeps the worst.

A short reset made the offset bench measure start-up
----------------------------------------------------

To save run time the offset bench once ramped the supply in 50 ns and released reset at 100 ns. Integrator 1, which precharges in the first slot, then read about 0.9 mV away from the other three at every seed, and the spread at tt rose from 0.07 to 0.24 mV to about 1.1 mV (offset bench of the schematic, eight seeds at tt). The bias mirror and the op-amps had not settled by that first Precharge. The bench again ramps for 100 ns and holds reset until 300 ns, as the other clocked benches do.

The default step control left about 1 mV of noise on the Read outputs
-----------------------------------------------------------------------

Once the block benches took their phases from pulse sources, the inl bench at tt ran in 10 s but gave an INL of 1.40 mV, with residuals that jumped by 1 mV from one level to the next. The same deck with `.options trtol=1` gave 0.19 mV, and with `.options reltol=1e-4` 0.15 mV with a smooth bow (scratch copies of the inl deck at tt, schematic). The error was the simulator's truncation of the charge on C, not the circuit. Every deck built by benches/trim.py (inl, offset, trim_range and the function bench's trim step) now sets `reltol=1e-4`, which roughly doubles its run time. The offset spread at tt fell from 0.21 to 0.86 mV to 0.06 to 0.33 mV over the eight seeds with it.

The extracted integrator lost 7.4 % of its gain
-----------------------------------------------

The first extraction of the drawn integrator gave a gain of 3.710 at code 3 at tt, against 4.005 on the schematic (trim step of the inl bench, 27 C and 1.8 V, in `signoff sim signoff/bacsint.toml inl --corner tt` on the tree of commit 0d19846 with the layout listed, extracted, and on 0d19846 itself, schematic). After the change the same bench on commit f94713b gives 4.005 (extracted). Magic extracts about 114 fF between the plates a and b, of which about 99 fF comes from the MIM units themselves, and X carries about 114 fF in place of the schematic's 10 fF. The fixed segment of Ri was shortened from 65.87 to 58.17 um, so Ri at code 3 is 19.86 kohm in place of 21.64 kohm, and the extracted integrator gives 4.005 at code 3 again. Each trim step was then 10.1 % of the nominal Ri. It was later widened to 13 %, with XRI at 50.85 um, so that a code is left to spare at both ends on silicon (see the next note).

The op-amp's drawing changed the units of the script that placed it
--------------------------------------------------------------------

The op-amp script set Magic's units to microns, and the integrator script, which works in internal units, then drew every later shape 200 times too large. The GDS grew to 919 MB and the machine's memory ran out. The op-amp's procedure now restores the caller's snap and units, and the integrator script sets its own units again after placing the op-amp.

The first model missed model_agreement at ss_cold
-------------------------------------------------

The first model, with the exact single-pole response of the op-amp over the window, A0 taken at each output level and the measured capacitance of X, agreed with the transistors within 1.09 and 1.49 mV at tt and ff_hot but gave 3.85 mV at ss_cold (model bench, extracted integrator). The transistors dipped near out = 0.8 V, where at 1.62 V and -40 C neither device of the SW2 transmission gate is well on and its resistance peaks at 7.2 kohm, and Ri moved by 0.7 % over the input range. The same dip gives the ss_cold INL of 2.0 mV. The model now takes the resistance of SW2 and SW3 in series with C at each output level, Ri at each input level, and the charge held on Ri's side of SW1, all from block runs, and agrees within 1.61, 0.54 and 2.36 mV at tt, ss_cold and ff_hot (CI run of commit 561d645).

Extracted wiring of the delay chains lengthened the non-overlap gap
--------------------------------------------------------------------

Once csi_nonoverlap was drawn, the slow nodes of each delay chain carried 7 to 10 fF of wiring (x1 7.1 fF and x2 9.9 fF in the first drawing, mostly to vss) where the schematic had estimated 2 fF. The gap of the extracted driver with its switch gates as load rose from 4.74 ns (schematic) to 8.9 ns at tt and 13.9 ns at ss_cold, past the 12 ns maximum of the non-overlap row. Local nets were moved to their own low tracks, which left 7.0, 10.8 and 5.6 ns at tt, ss_cold and ff_hot, and a SW1 on-time 2 ns shorter, which lowered the gain at code 3 from 4.006 to 3.960 (inl bench at tt on the extracted leaves). The long-channel devices of both delay stages and the dummy gate went from l = 3.9 um to 2.7 um in the schematic and the drawing, which gives 5.16, 8.27 and 4.02 ns (`signoff run signoff/csi_nonoverlap.toml`, extracted driver).


The op-amp's open-loop gain misses its budget
---------------------------------------------

The op-amp is budgeted for an A0 of 70 dB from out = 0.45 V to VDD - 0.25 V. Three changes were tried in scratch copies of netlist/csi_opamp.spice, each in the op-amp bench with the op-amp's supply current, its unity-gain frequency with the 2 pF load and its input noise printed as well, and in the stability bench on the integrator's schematic (`signoff sim` on the tree of commit 82bdd06, schematic op-amp). The first change lengthens the second stage and the PMOS bias row to L = 2 um at the same W/L (XM5 to XM8). The second lengthens the NMOS mirror to L = 4 um at the same W/L. The third joins both and widens the PMOS row by half again, for more headroom at the top of the range. Only the third reached 70 dB at tt, so only it was run at the other corners.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 16 16 22

   * - figure
     - as drawn
     - second stage at L = 2 um
     - mirror at L = 4 um
     - both, PMOS row 1.5 times wider
     - budget
   * - A0 at 0.45 V and at VDD - 0.25 V, tt
     - 69.9, 66.5 dB
     - 72.4, 68.6 dB
     - 70.6, 67.1 dB
     - 73.0, 70.5 dB
     - at least 70 dB
   * - the same at ss_cold (top 1.37 V)
     - 72.5, 69.6 dB
     - not run
     - not run
     - 75.3, 73.2 dB
     - at least 70 dB
   * - the same at ff_hot (top 1.73 V)
     - 63.8, 60.0 dB
     - not run
     - not run
     - 67.1, 64.7 dB
     - at least 70 dB
   * - the same at ff, 105 C, 1.62 V, typical passives (top 1.37 V)
     - not run
     - not run
     - not run
     - 63.5, 61.4 dB
     - at least 70 dB
   * - unity-gain frequency with 2 pF at out = 0.9 V, tt, ss_cold, ff_hot
     - 25.2, 31.6, 22.0 MHz
     - 25.6 MHz at tt
     - 23.9 MHz at tt
     - 24.0, 30.0, 20.9 MHz
     - 25 to 40 MHz
   * - phase margin in the stability bench, worst case, tt
     - 75.8 deg
     - not run
     - not run
     - 61.6 deg
     - at least 60 deg
   * - input noise at 1 MHz, tt
     - 20.5 nV/rtHz
     - 19.8 nV/rtHz
     - 18.5 nV/rtHz
     - 17.4 nV/rtHz
     - 10 nV/rtHz
   * - supply current over the range, tt
     - 271 to 277 uA
     - 275 to 278 uA
     - 271 to 277 uA
     - 275 to 278 uA
     - at most 300 uA

None of the three is kept. The third meets the gain at tt and ss_cold, but at ff_hot it lies 3 to 5 dB short at both ends and at ff, 105 C and 1.62 V 6 to 9 dB short, while its unity-gain frequency falls under the 25 MHz floor at tt and its phase margin at tt falls by 14 deg. It would also change the length of every device in the op-amp's drawing (the shared PMOS row of XM5, XM7 and XM8, the mirror and the second stage), and so force a new layout, a new extraction and a new sizing of Ri. The longer devices cost no current and lower the noise slightly. The noise at 1 MHz is above 10 nV/rtHz in every version including the one drawn, while the integrated noise row is met (296 uV at the tt process and 105 C, against 600 uV). The gain at ff_hot is lost at every output level (68.5 dB at best as drawn), so the budget needs more intrinsic gain in both stages than a longer channel gives at this current, and it stays in signoff/pending (opamp_gain_budget). The INL row, which the budget serves, is met at every corner.

The trim range left no code to spare on silicon
------------------------------------------------

With steps of 10.1 %, the trim-range bench with Magic's metal4-over-metal3 count taken off every MIM unit put the code for a gain of 4 at 6.94 at ff_hot, so the search on silicon would pick code 7, the last, while ss_cold as extracted needed 0.75 (`signoff sim crossings/silicon_mim.toml trim_range` and `signoff sim signoff/bacsint.toml trim_range` at each corner, tree of commit 82bdd06, extracted). The span of 6.2 codes did not fit the five codes from 1 to 6. The binary segments became 10.23, 21.42 and 43.81 um and the fixed segment 50.85 um, the same total at code 3, so each step is 13 % of the nominal Ri. The codes for a gain of 4 are now 1.25 to 6.05 over the corners, extracted and on silicon, and the gain at code 3 at tt stays 4.004 (inl bench, extracted). The trim then leaves the gain within about 6.5 % of 4 at 27 C in place of 5 %, which the offset spread absorbs.

The function bench ran past its time-out on the extracted leaves
------------------------------------------------------------------

With every leaf extracted and the sequencer taken from the stock flow's routed netlist, the function bench at tt did not finish within signoff's 30 minutes, against 11 min 8 s with the schematic leaves and the project's own synthesis (`signoff sim signoff/bacsint.toml function --corner tt` on scratch copies of commit a3648e7 with five other simulations running). The routed netlist held 17 port buffers (clkdlybuf4s25_1) after the phase flip-flops, and the extracted sequencer carries 4777 parasitic capacitors. In 0.8 us of the same deck, run alone in ngspice beside four other simulations, the extracted sequencer took 5 min 2 s, 3 min 51 s with its capacitors removed, 5 min 2 s with its coupling capacitors lumped to ground, and 3 min 25 s with KLU in place of the default sparse solver. The function deck now selects KLU, and so do the block benches' transient decks (the inl bench at ss_cold took 34 s in place of 40 s with the same figures), the flow no longer buffers the ports (DONT_BUFFER_PORTS), so every phase leaves the block straight from its flip-flop as the architecture asks, and the function bench's time-out is 60 minutes.

The whole CI run takes longer than 30 minutes
----------------------------------------------

With every leaf extracted, a fresh-clone `bash .ci/run` took 1972 s on commit 041a9e8 (signoff/bacsint.toml at -j 7), 2116 s on commit 10af314 (at -j 8) and 1854 s on commit 51991cf (at -j 7 again, with KLU in the block benches), against 30 minutes allowed. The critical path is signoff/bacsint.toml. signoff starts its runs in the order of the rows, so the three function runs start only after the 24 offset runs, 7 minutes into the sign-off at -j 7 and 9 minutes at -j 8, and each function run then takes 17 to 23 minutes on the extracted leaves; the same deck varied by a fifth between runs on this machine. Of 261 s for 0.8 us of the deck, ngspice spent 83 s expanding subcircuits and parameters and 130 s loading devices. Fixed since: the function bench co-simulates the sequencer, the locked rows start with the function rows, and the macro's configuration starts first on a core of its own, so a fresh-clone `bash .ci/run` of commit 4bcd96b took 1047 s.

The macro's first LEF put the vdd pin off its metal
----------------------------------------------------

Magic's plain `lef write` of the first macro gave a vdd pin on li1 that the LEF check refused ("PIN vdd is off its net's li1", `signoff run signoff/bacsint_macro.toml --only lef` on the first drawing), and listed an nwell layer under vdd. The LEF is now written with `lef write bacsint.lef -toplayer -nomaster`, which keeps only the top metal of each pin and no well layer, and the check passes.

The routed sequencer's ports had no metal under their labels
-------------------------------------------------------------

The stock flow draws each pin stub of the routed block on the pin layer alone and names the buses ph_s[0] and so on, so signoff's extraction of the routed GDS found the port labels on nothing. scripts/routed_pins.py copies every stub onto its metal and renames the labels as the schematic has them (ph_s0, vdd, vss); `signoff extract signoff/bacsint.toml csi_sequencer` then matches the routed block (tests/test_routed_pins.py).

The first macro floorplan missed three points of the plan
----------------------------------------------------------

In the first drawing of layout/bacsint.tcl ib1 and ib2 were one row pitch (122 um) shorter than ib0 and ib3, vref was a 0.4 um metal4 bus 1.2 um from the s58 drops, and the supply straps were 0.4 um of metal4, about 60 ohm over the height (11.6 mV at 1.2 mA by a resistor-ladder estimate in a scratch script that is not kept). ib1 and ib2 now fold on metal2 beside the bias so that all four are 856.9 um, vref is a 3 um track with no other metal4 within 18 um, and the straps are 14 um wide (0.444 mV by the estimate that layout/bacsint.tcl prints); DRC, LVS and the LEF check pass on the new drawing (`signoff run signoff/bacsint_macro.toml`, fresh-clone run of commit 51991cf).

The co-simulated sequencer read its clock as unknown
----------------------------------------------------

An adc_bridge gives an unknown level between in_low and in_high, and a clock edge through 100 ohm leaves timepoints inside that band. The kit's flip-flop primitive holds on an unknown clock only where D equals Q, so the lowest counter bit, whose D is always its inverse, went unknown, and the ring and every phase followed. With a band of 0.6 to 1.2 V a probe deck of the co-simulated sequencer alone counted 68 cycles with an unknown phase in 2 us (scratch probe deck at tt, not kept). Every bridge into d_cosim now has both thresholds at VDD/2 of the corner, and the function bench fails on any unknown phase after reset.

The co-simulation ran back in time
-----------------------------------

With the flip-flops' clock-to-Q inside Icarus (the kit's `UNIT_DELAY`) and a d_cosim delay shorter than it, ngspice cut the analog step that brought the clock and went back to a time that Icarus had already passed ("time reversal" in the Icarus shim, which the bench refuses as an error). The flip-flops now answer 1 ps after the clock in Icarus, the shortest rest of the clock-to-Q is the d_cosim delay, and each phase gets its own rise and fall delay in a d_buffer after it.

The clock bridge read the clock late
------------------------------------

The adc_bridge samples clk at the first timepoint past VDD/2, which lay up to 0.2 ns after the crossing on a linear edge (scratch probe deck of the co-simulated sequencer alone at tt, not kept). An idle bench source in the co-simulated subcircuit now places a timepoint 1 ps after every clock crossing, and the phases then left within -2 to +8 ps of their target in the probe.

The co-simulated phases are a little longer than the transistor phases
-----------------------------------------------------------------------

The co-simulated sequencer gives each phase the Liberty clock-to-Q of its flip-flop from the flip-flop's own clock pin. The extracted transistor sequencer adds the two clkbuf_16 stages of its clock tree and the 100 ohm source, and rises later after the clock than it falls (1.54 ns against 1.09 ns at tt in the sequencer bench of the fresh-clone CI of commit 4bcd96b, extracted), so its phase pulses are about 0.25 ns shorter. At tt the co-simulated function deck gave a gain of 4.003 against 3.993, and Reads higher by 0 to 2.21 mV, rising with the level (`make -j2 function-compare` on commit 4bcd96b, extracted leaves, both decks at `trtol=1`). Both lie well inside the function rows. `make function-compare` records the difference, and the whole extracted macro keeps its transistor sequencer at tt.


Magic's hidden abstract left the leaves' layers open
----------------------------------------------------

`lef write -hide` obstructs each layer only over the bounding box of its shapes, and widens that box to the cell's OBS_BBOX property only for layers drawn in the top cell itself. On the first drawing of the macro (826.1 um by 585.2 um) li1 was obstructed only over 14.1 to 817.1 um by 15.4 to 565.0 um, so an SoC could have routed li1 along the edges (tests/test_macro_lef.py on a scratch build of layout/bacsint_pins.tcl). layout/bacsint_pins.tcl now writes the GDS first, flattens the macro into a copy, sets OBS_BBOX to the boundary, and writes the abstract from the copy.

The supply feeds left metal3 under its minimum area
---------------------------------------------------

Each driver's and the bias's rail is lifted to its metal4 supply column by a via2 over a via3, which left a 0.4 um square of metal3 (0.16 um2 against 0.24 um2). KLayout and Magic both flagged them (`signoff run signoff/bacsint_macro.toml --only drawn` on the first compact drawing). Each feed now carries a 0.6 um metal3 pad.

The sequencer's phase stubs crowded its own wires
-------------------------------------------------

On the 38.6 um die the phase pins lie 0.92 um apart, and a 0.28 um metal2 stub drawn from each label overlapped the block's own metal2 next to the pin, 0.1 um closer than the 0.14 um spacing (KLayout m2.2 and Magic met2.2, `signoff run signoff/bacsint_macro.toml --only drawn` on the first drawing with the narrow die, which was not committed). Each stub is now as narrow as the pin inside the block, and 0.28 um outside it.

The first compact top painted wires into the sequencer
------------------------------------------------------

The procedure that finds which edge of the sequencer a pin lies on loads the leaf to read its label and left it loaded, so the phase and input wires drawn after it went into csi_sequencer instead of bacsint. `make macro` reported the macro as 99.6 um by 315.7 um on the first run of the new floorplan, which showed the fault. The procedure now loads bacsint again before it returns.

The two-range version misses its nominal gain at the reduced op-amp current
---------------------------------------------------------------------------

bacsint_2r runs eight op-amps from one iref pin that feeds both bank mirrors, so that each op-amp takes 7.5 uA units and the eight draw about 1.68 mA against the 1.8 mA budget. At code 3 the gain of both banks is 3.90 at tt, against 4.01 for bacsint at 10 uA, because the op-amp's lower GBW lengthens the 1/wu term of the Sample window. The top Read then lies 20.79 mV under VREF + 4 (VREF - VIN), against 10 mV for function_typical (`signoff sim signoff/bacsint_2r.toml function --corner tt` on commit 41f4c21, schematic top on the extracted leaves). Every other row of the function bench holds at every corner. Three attempts were run at tt in scratch copies of that commit:

.. list-table::
   :header-rows: 1

   * - attempt
     - code
     - gain
     - function_typical
   * - 7.5 uA units (iref 15 uA)
     - 3
     - 3.901
     - 20.79 mV
   * - 8 uA units (iref 16 uA), the most that the 1.8 mA budget allows
     - 3
     - 3.928
     - 15.41 mV
   * - 7.5 uA units with the 27 C trim search at tt
     - 3 (search gain 3.906)
     - 3.901
     - 20.79 mV

A trim step of about 10 % cannot centre a 2.5 % shortfall. The fix is the other one that the plan allows, fewer second-stage units in csi_opamp with the reference kept at 10 uA, so that the GBW and the gain stay where bacsint has them. That changes the drawn integrator, so bacsint and its macro are signed off again with it, and it is not done yet. The row stands in signoff/pending with these figures.

The fix taken in the end is one bias point for both tops. Both run the op-amps on 7.5 uA units, and XRI was cut from 50.85 to 48.47 um from the gain measured there, so code 3 gives 4.000 at tt, and function_typical reads 2.32 mV for bacsint_2r and 1.92 mV for bacsint (fresh-clone CI of commit f3cdb0b). Halving the second stage at 10 uA kept the gain within 0.5 % on a scratch copy of the schematic but lowered the phase margin at ff_hot from 67 to 36 deg.

The two-range sequencer's phases overloaded its flops
------------------------------------------------------

Each phase line of bacsint_2r drives two non-overlap drivers, up to 0.21 pF with its wire. The first flow run of csi_sequencer_2r took the 10 fF port load of csi_sequencer, kept every phase on a dfrtp_1, and the co-simulation stopped at a load of 0.181 pF beyond the flop's Liberty table (0.175 pF). The constraint file now loads each phase port with 0.22 pF and each range output with 0.06 pF, so that the flow puts the phases on dfrtp_4 and dfstp_4 cells. It also placed a buf_4 between the flop and the port on mux_c, mux_f and rng, so the co-simulation now times a flop followed by a buffer from both Liberty arcs.

Hold repair put a delay cell on the comparator's decision
---------------------------------------------------------

The first constraints of csi_sequencer_2r gave the decision input an early budget of 0 ns, so the flow's hold repair put a clkdlybuf4s50_1 on it. Delay cells of this family stop transients at ss and -40 C (see the dlygate note above), and the routed netlist is simulated. The decision cannot arrive earlier than the strobe flop's clock-to-Q and the latch's regeneration after the edge that strobes, so the early budget is now 0.5 ns, and the routed block holds no delay cell (flow run of `make build`, setup slack 11.88 ns, hold slack 0.25 ns).

The comparator's kickback set its offset
----------------------------------------

A first cut of csi_comparator with a 70 uA tail gave a built-in offset of 28 mV with inp behind the 1.5 kohm of the fine bus and vth behind 100 ohm, because the input pair's kickback landed on the soft side alone (comparator bench, schematic, in a scratch clone). A weak tail (0.42 um by 2 um, about 20 uA) spreads the drains' fall over about 3 ns and leaves about 4 mV. The same cut drove the kit's nand2 latch straight from the latch nodes, whose load then followed the last decision and gave 3 mV of hysteresis. Own inverters now buffer both nodes into a nor2 latch, and the hysteresis is under 0.5 mV.

The op-amp's gain with its gate cut missed the feedthrough of C
---------------------------------------------------------------

At 7.5 uA units the model with the op-amp's dominant pole alone read 0.5 % high in gain, and bacsint's model bench gave 4.13, 4.03 and 3.73 mV at tt, ss_cold and ff_hot against 3 mV (`signoff sim signoff/bacsint.toml model`, extracted leaves). The small-signal deck cut the op-amp's gate to measure its gain, so it left out what C carries from X to out through the op-amp's output impedance, which gives a zero in the right half-plane near 44 MHz at ff_hot. The gain is now measured as -out/X from a current into X with the gate left on X, and one second pole and two zeros are fitted for all output levels over 0.2 to 20 MHz. Separate fits at each level took different pole-zero branches at ff_hot and could not be interpolated (Reads about 0.98 V off). The model then read 2.87, 3.45 and 2.15 mV, still 0.3 to 0.4 % high in gain at every corner. Two more causes were found in a transistor run with meters in SW1 and at the input. The input pair is driven about 25 mV off balance by the ramp at full scale and delivers 0.8 to 1.1 % less current than its small-signal gm gives, so X stands further from VREF than A(s) predicts. The injection step also took the first Read after the supply ramp, which moves the ADC bus from its power-up level and is not settled at 150 ns. The model now takes the first stage's current over +-100 mV of input from a DC block run and the injection from the later Reads, and reads 1.97, 2.07 and 1.10 mV (`signoff sim signoff/bacsint.toml model --corner C`, extracted leaves). A gain error of about 0.25 % is left. The Sample ramp lifts the op-amp's bias line by about 1 mV through the second-stage load, which lowers the tail current by about 1.2 % (transistor run at tt), and the model does not take this in yet.

The default truncation tolerance moved the transistor sequencers' edges
-----------------------------------------------------------------------

The transistor sequencer benches run under `trtol=1`. Without it the bacsint sequencer bench ran 147 s at tt in place of 473 s with the same 53 edges, and its skew moved from 0.409 to 0.431 ns, but at ff_hot 73 phase edges fell on other clock edges than the RTL's, and the bacsint_2r sequencer put 118 edges on wrong clock edges at tt in 269 s against 685 s (`signoff sim ... sequencer --corner C`, scratch runs of the tree of commit 5af2413). At `trtol=3` every edge of bacsint's sequencer stayed on its clock edge at every corner, its skew moved by 0.003, 0.014 and 0.002 ns at tt, ss_cold and ff_hot against the fresh-clone CI of commit 09607c4 at `trtol=1`, and its runs took 257 to 295 s against 446 to 476 s there (scratch runs of the tree of commit f7cf675 with trtol=3). The bacsint_2r sequencer held at tt and ss_cold (skew moved by 0.028 and 0.066 ns, 368 and 412 s), but put 182 edges on wrong clock edges at ff_hot. bacsint's edge runs now take `trtol=3`, and every run of the bacsint_2r sequencer keeps `trtol=1`. `trtol=3` raised the sequencers' supply current by 3 to 6 uA, so the sequencer-alone runs for supply_current keep `trtol=1` too. They now cover one rotation from the first Read slot, where every integrator steps through its phases as in the function bench's last rotation: 66.96 uA against 66.89 uA over the second rotation for bacsint, 49.90 against 50.10 uA for bacsint_2r, from the same records.

A full-scale coarse Read of bacsint_2r overshoots after the mux closes
----------------------------------------------------------------------

With the coarse range's full-scale move in the function staircase, the Read that follows it reads 4.41 mV above the same Read at 195 ns at ss_cold, against the 0.5 mV budget at the ADC's instant (`signoff sim signoff/bacsint_2r.toml function --corner ss_cold`, tree of commit 5af2413 with the reordered staircase). The mux closes at count 2, about 95 ns before the ADC samples, and the 2 pF capacitor then holds the last coarse Read, about 0.55 V. The op-amp slews it up, and the ADC node overshoots to 1.62 V at 110 ns into the slot before it settles back to 1.33 V. bacsint connects its ADC from count 0 and reads 0.32 mV at the same corner. The budget stands in signoff/pending until the two-range Read timing changes.

make gain-bias looked for its runs in the wrong folder
------------------------------------------------------

`signoff sim --at temp=T` writes its run into spec/gain_bias/tt_temp_T.0, not spec/gain_bias/tt, so the first `make gain-bias` stopped at the record step, which refused the missing file. The target now names the folder that signoff writes.

A fine level of the two-range staircase sat on the threshold at ss_cold
-----------------------------------------------------------------------

With XRI cut for 7.5 uA units the gain at ss_cold rose to 4.28, and the staircase's fine level near the top (vin 0.489 V, vin_f 0.324 V) then read 1.2546 and 1.2504 V against the 1.25 V threshold. Its two Reads took different ranges within the comparator's offset, so range_errors stayed 0, but the first block held five coarse Reads and the model picked the other range for one Read, 704 mV off (fresh-clone CI of commit 09607c4). The fine levels near the top and the coarse levels just past the threshold now keep every fine output at least 20 mV from the threshold over gains of 3.6 to 4.3 (vin 0.4895 and 0.4865 V), and tests/test_ranges.py checks that margin at three gains.

The settling measurement ran past the end of the record
-------------------------------------------------------

The settling error compares each Read at 150 ns with the same Read at 195 ns, but both function decks ended 150 to 190 ns into their last Read slot, so the first runs with the new staircases stopped with "the Read ends after the record" (`signoff sim ... function --corner ss_cold` on the tree of commit 5af2413). The transients now end at 4.12 us and 3.11 us, after the last Read's 195 ns.
