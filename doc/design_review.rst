Design review
=============

Each finding of the review of the architecture, of the review of the first circuit, of the review of the signed-off integrator, of the review of the hard macro and the two-range plan, of the review of the drawn macro, of the review of the plan's changes for the SoC macro, of the review of the two-range version and of the review of the plan's change for one bias point is listed with its severity, its fix and the test or run that covers it now. Figures marked f94713b come from `signoff sim` of each bench at each corner on commit f94713b, where every bench simulates the extracted integrator (the op-amp bench alone simulates the op-amp's schematic). Where a finding is not covered yet, the reason is given.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 40

   * - ID
     - Severity
     - Fix
     - Covered by
   * - R1
     - fatal
     - SW5 to SW8 close for counts 0 to 5 of the Precharge slot only, so SW2 and SW3 close at count 6 and the loop settles before SW1 closes
     - offset bench, which prints spread_uncomp_mv beside spread_mv for the same seed: 0.05 to 0.62 mV compensated against 5.5 to 16.4 mV uncompensated over eight seeds at three corners after the 27 C trim; nonoverlap bench, which prints settle_ns, 49.5 to 50.3 ns over the three corners (both f94713b, extracted)
   * - R2
     - fatal
     - bench-only fixture of 1 GH and a DC source from out to X sets out in Sample and Read
     - stability and noise benches, which fail when out lies more than 20 mV from its set level; tests/test_measure.py::test_railed_operating_point_fails
   * - R3
     - fatal
     - Ri sized from the measured gain with the 1/wu term (21.64 kohm nominal)
     - function_typical on the function bench, 1.74 mV with a measured gain of 4.003 at tt; Ri was sized again for the extracted integrator (19.86 kohm at code 3), see doc/failures.rst (f94713b, extracted). The model takes the 1/wu term from the op-amp's GBW measured with its Sample load, and model_agreement is 1.61, 0.54 and 2.36 mV at tt, ss_cold and ff_hot (CI run of commit 561d645, model against the extracted integrator).
   * - R4
     - serious
     - equal trim steps, code 3 nominal; each step is 13 % of the 19.86 kohm nominal since the step was widened for silicon (R15), so Ri spans 0.61 to 1.52 of nominal
     - the trim-range bench (`make trim-range`) gives gains of 6.03 and 2.76 at codes 0 and 7 at tt, 4.86 and 2.20 at ss_cold, 7.18 and 3.56 at ff_hot, at 27 C and 1.8 V (scratch clone of a3648e7 with the resistor lengths of 0ed0ad1, extracted). The chosen codes are 3, 1 and 6, each with a code to spare.
   * - R5
     - serious
     - one trim code for all four integrators
     - the offset bench gives all four integrators one code and prints gain_spread_pct, 0.18 to 0.89 % over eight seeds at each of the three corners (f94713b, extracted)
   * - R6
     - serious
     - benches judge armed Reads only, the function bench runs four rotations and two slots, the nonoverlap bench runs 1.0 us after the first ring edge plus 20 ns
     - the function bench fails unless it finds exactly 16 armed Reads spaced 200 ns apart. The nonoverlap bench now drives one driver from bench phase sources over two Precharge-to-Sample edges and fails unless it finds both (3.88 to 6.96 ns over the three corners, f94713b); the whole IP's four drivers are timed only by the function bench, which does not print gaps.
   * - R7
     - serious
     - A0 of 70 dB from 0.45 V to VDD - 0.25 V; the CI corners pair slow transistors with slow passives
     - partly. The op-amp bench (`make opamp-gain`, schematic op-amp) gives 69.9 dB at 0.45 V and 66.5 dB at 1.55 V at tt, 63.8 to 68.5 dB over the range at ff_hot, and 61.2 dB at 1.45 V at ss_cold, short of the budget (pending row opamp_gain_budget). The crossing runs are in doc/crossings.rst.
   * - R8
     - serious
     - an integrator is armed at the end of its first Precharge slot, whichever it was, and comp_en is sampled at the ring step
     - logic bench (comp_en low from reset, and changed at ring edges and mid-slot), on the RTL and on the gate netlist read back from the transistor netlist (no failure and no unknown output, CI run of commit de000d9)
   * - R9
     - minor
     - offset budget of 3.5 mV with both signs of Vos
     - offset_spread over eight seeds at each corner after the 27 C trim, worst 0.62 mV at ff_hot (f94713b, extracted)
   * - R10
     - minor
     - one offset run timed, no fault aimed at the offset row
     - one offset run (trim search of two or three codes and both transients, one seed, tt, extracted integrator) takes 84 to 99 s on one core (`signoff sim signoff/bacsint.toml offset --corner tt --samples 2 -j 1` on f94713b), against 382 s with the transistor sequencer. The whole CI run of commit 561d645, with the model bench and four planted faults, took 19 min 42 s on eight cores. No fault is aimed at the offset row.
   * - R11
     - serious
     - the 27 C trim search at 1.8 V on the corner's process and passives, one code for all four integrators, held at the corner's supply and temperature, in the same ngspice run as the offset measurement; inl and function run the same step without mismatch, and function keeps code 3 at tt
     - the offset bench prints code and gain_spread_pct at every corner and seed (codes 3, 1 and 6 at tt, ss_cold and ff_hot, f94713b, extracted). inl and function print their code and top Read output: 1.300 and 1.299 V at tt, 1.302 and 1.301 V at ss_cold, 1.268 and 1.267 V at ff_hot (f94713b, extracted). The ff_hot figure is short of 1.28 V and stands in signoff/pending (top_read_output_hot).
   * - R12
     - serious
     - only the function bench clocks the transistor sequencer; inl, offset with its trim, nonoverlap and trim_range drive their non-overlap drivers from pulse sources of 0.2 ns edges through 1 kohm with the 5 fF phase wire of the IP
     - one offset run takes 84 to 99 s (see R10), the inl bench 10 s at tt on the schematic (`signoff sim` of the inl bench on the tree of commit 0d19846), and the function bench about 13 min at tt (f94713b, extracted). The whole CI run of commit 561d645 took 19 min 42 s on eight cores.
   * - R13
     - serious
     - the stability bench cuts every gate on X (the op-amp instance's inm in the schematic, the gates of the input units after extraction) and fails on none or on gates of two kinds; the noise bench takes every MIM unit between the nets a and b as the integrating capacitor
     - tests/test_benches.py (cut of a schematic and of a flat netlist, and the failing cases); phase_margin on the extracted integrator, worst 74.3, 80.7 and 66.7 deg at tt, ss_cold and ff_hot in signoff/bacsint.toml, and on the integrator alone in signoff/csi_integrator.toml; noise 295.8, 271.4 and 324.0 uV at 105 C (f94713b, extracted)
   * - R14
     - minor
     - the op-amp's open-loop deck (benches/opamp.sp) and the trim-range bench (benches/trim_range.py) are benches behind `make opamp-gain` and `make trim-range`, which no row uses, so CI does not run them
     - the figures quoted for R4 and R7 above
   * - R15
     - minor
     - the trim search picks the code on silicon; the datasheet and the porting record say what Magic's extraction counts under each MIM top plate and what it means for the code; the trim step was widened from 10.1 % to 13 % of nominal, because with 10.1 % the search at ff_hot on silicon needed code 7, the last
     - the trim-range bench with that count taken off every MIM unit (`make trim-range-silicon`) gives codes for a gain of 4 of 3.43, 1.59 and 6.05 at tt, ss_cold and ff_hot, against 2.99, 1.25 and 5.47 as extracted, and the chosen codes 3, 2 and 6 on silicon and 3, 1 and 6 as extracted all leave a code to spare at both ends (scratch clone of a3648e7 with the resistor lengths of 0ed0ad1, extracted; Trim in the datasheet)
   * - R16
     - minor
     - the Makefile builds build/venv from requirements.txt with pinned versions before any goal and puts its bin first on PATH for every recipe and signoff bench
     - a fresh clone of commit 82bdd06 with this Makefile, an empty HOME and /usr/bin/python3 (Debian's 3.13) first on PATH: `make` built the environment, the sequencer and the layout and ran the function bench at tt (function_typical 1.737 mV, 11 min 48 s in all), and `make test` passed 140 tests. `bash .ci/run` in fresh clones of commits 041a9e8, 10af314 and 51991cf with an empty HOME built the environment and passed 167 tests, and every configuration ended SIGNOFF PASS but bacsint_2r, whose rows are pending (SIGNOFF OPEN).
   * - R17
     - plan error
     - the datasheet gives the gain and the top Read output at each corner and at -40, 27 and 105 C
     - the inl bench at each corner with `--at temp=-40,27,105` (commit 0ed0ad1, extracted leaves): the top Read output lies from 1.231 V (ff, 1.98 V, 105 C, low passives) to 1.350 V (ss, 1.62 V, -40 C, high passives); top_read_output_hot stays pending with that figure
   * - R18
     - minor
     - three recorded changes of the op-amp, none kept (doc/failures.rst)
     - not covered. The best of them gives 73.0 and 70.5 dB at 0.45 V and 1.55 V at tt but 67.1 and 64.7 dB at 0.45 V and 1.73 V at ff_hot, with a unity-gain frequency of 24.0 MHz and a phase margin of 61.6 deg at tt (scratch copies on commit 82bdd06, schematic); opamp_gain_budget stays pending
   * - R19
     - fatal
     - the two-range plan opens the output mux at count 0 of every Read slot and closes it from count 2
     - the range_change row of signoff/bacsint_2r.toml, which judges the Read at 150 ns after each change of range against the line of its range: 0.64, 1.64 and 1.92 mV at tt, ss_cold and ff_hot against 4 mV (fresh-clone CI of commit f3cdb0b, the same figures in that of e087b21, extracted leaves under the schematic top, sequencer co-simulated). The full-scale coarse Read that the mux connects at count 2 still misses the 0.5 mV settling budget (R36). The logic_2r bench checks that the mux selects are low for counts 0 and 1 of every slot, and the planted fault range_strobe_late.patch is caught by it.
   * - R20
     - serious
     - rng is judged against vout_f at the strobe, with the comparator's 20 mV offset budget as tolerance
     - the range_errors row of signoff/bacsint_2r.toml, 0 at tt, ss_cold and ff_hot in the same runs, with every fine level of the staircase at least 20 mV from the threshold over gains of 3.6 to 4.3 (tests/test_ranges.py::test_deck_fine_source_is_the_amplified_coarse_source); tests/test_ranges.py checks that a Read within 20 mV of vth counts in either range and one beyond it counts only in its own
   * - R21
     - serious
     - eight op-amps at most 1.8 mA, by fewer units in csi_opamp or a smaller reference in the two-range top
     - a smaller reference in the two-range top: iref of 15 uA feeds both bank mirrors, so every op-amp runs on 7.5 uA units and the whole IP draws 1.736 mA at tt (supply_current of bacsint_2r, fresh-clone CI of commit f3cdb0b, the same figures in that of e087b21, extracted leaves under the schematic top, sequencer co-simulated). The lower GBW cost 2.5 % of gain at code 3 until both tops moved to one bias point with Ri set there (R34), and function_typical of bacsint_2r now reads 2.32 mV.
   * - R22
     - serious
     - every simulation, the logic bench's gate-level run and LVS take the stock flow's final routed netlist, converted with the kit's port lists, taps and fill included on both sides
     - LVS of the whole macro in signoff/bacsint_macro.toml (2140 devices and 21 ports match), signoff's match of the routed block in signoff/bacsint.toml, and the logic bench's gate-level run on the routed netlist, which first checks that the extracted sequencer holds exactly the devices of that netlist (0 failures and 0 unknowns; fresh-clone run of commit 51991cf). For bacsint_2r, build/csi_sequencer_2r.spice comes from the 2r flow's final routed netlist in the same way, and the function bench co-simulates it and the logic_2r bench runs it at gate level (0 failures and 0 unknowns); the sequencer_2r bench runs the same netlist alone as transistors at every corner (0 wrong edges), and `make function-compare-2r` puts the whole IP with it within 0.23 mV of the co-simulated run at tt. The 2r sequencer is not drawn yet, so no LVS applies to it.
   * - R23
     - serious
     - the two-range staircase changes range in blocks of four slots, and the recovery row judges each fine integrator's own fine Read after its own coarse-range Sample
     - the recovery row of signoff/bacsint_2r.toml, whose staircase runs four fine, four coarse and four fine Reads and which fails with fewer than four recoveries: 0.64, 1.34 and 1.92 mV at tt, ss_cold and ff_hot against 4 mV over four Reads (fresh-clone CI of commit f3cdb0b, the same figures in that of e087b21, extracted leaves under the schematic top, sequencer co-simulated); tests/test_ranges.py::test_alternating_ranges_give_no_recovery shows that a slot-by-slot pattern fails the row
   * - R24
     - minor
     - the configurations run side by side (`make signoff`), and the CI time is given with every run
     - for bacsint. The whole fresh-clone CI took 1972, 2116 and 1854 s on commits 041a9e8, 10af314 and 51991cf, 1047 s on commit 4bcd96b with the sequencer co-simulated and the macro's configuration started first (R27, R30), and 1002 s on commit f977bf8 with the compact macro. One function run of bacsint_2r at ss_cold took 4 min 36 s on commit 41f4c21, its twelve-Read deck 3 min 5 s of it; at tt the run adds the routed sequencer alone as transistors for its supply current, 8 min 30 s. signoff/bacsint_2r.toml runs beside the others on four eighths of the cores, and the whole fresh-clone CI of commit 5c96b3c took 1500 s (1935 s on commit 88f3b84 with three eighths for bacsint_2r and four for bacsint). One two-range function run at ss_cold took 325 s in the fresh-clone CI of commit f3cdb0b. In that of commit e087b21 signoff/bacsint_2r.toml took 942 s on four eighths of the cores and the whole CI 1329 s (R35).
   * - R25
     - serious
     - each signal pin of the LEF a stub on the boundary on its layer, at least the layer's minimum width wide and 1 um deep, and the rest of its net obstruction, with a test that reads the LEF that `make macro` writes
     - tests/test_macro_lef.py, which reads the LEF that `make macro` writes through scripts/macro_lef.py and fails on a signal pin with no shape on the boundary or under its layer's minimum width (cases: an off-edge pin, a narrow pin, a garbled LEF); every signal pin of the macro is a 1 um stub on the edge. signoff's LEF check on signoff/bacsint_macro.toml passes (fresh-clone CI of commit f977bf8).
   * - R26
     - serious
     - each driver folded beside its integrator's switch row within the row's height, so that the row pitch is the integrator's height and its channel and the macro is at most 0.22 mm2
     - the area figure of signoff/bacsint_macro.toml, 204981 um2 (538.3 um by 380.8 um, 0.205 mm2) with the driver folded to 107.5 um by 59.7 um and the sequencer's die 38.6 um by 119.7 um; nonoverlap on the extracted folded driver 5.02, 7.91 and 3.97 ns alone and 5.11, 7.87 and 3.99 ns in the whole IP at tt, ss_cold and ff_hot, and every configuration at SIGNOFF PASS but bacsint_2r (fresh-clone CI of commit f977bf8).
   * - R27
     - serious
     - the locked rows start with the function rows; the function bench co-simulates the routed gate netlist in Icarus (d_cosim) at every corner; the sequencer bench runs the extracted transistor sequencer alone at every corner against the RTL's phase edges; the whole extracted macro keeps its transistor sequencer at tt; `make function-compare` records every Read both ways
     - the fresh-clone CI of commit 4bcd96b: function_corners 0.39, 2.13 and 0.30 mV at tt, ss_cold and ff_hot with the sequencer co-simulated, one function run at ss_cold in 136 s against 1357 s with the transistor sequencer (commit 1e836f9), sequencer_edges 0 and sequencer_skew 0.79, 1.52 and 0.72 ns at the three corners, function_typical 2.73 mV on the whole extracted macro with its transistor sequencer, and 1047 s for the whole CI. `make -j2 function-compare` on the same commit puts the co-simulated Reads 0 to 2.21 mV above the transistor ones at tt (datasheet, Sequencer in the benches). bacsint's sequencer bench now runs its edges at `trtol=3`: sequencer_edges 0 and sequencer_skew 0.41, 0.83 and 0.34 ns at tt, ss_cold and ff_hot (fresh-clone CI of commit f3cdb0b), within 0.014 ns of the `trtol=1` run of commit 09607c4 (doc/failures.rst).
   * - R28
     - minor
     - vin's resistance from its pin within 4 ohm between any two integrators, by a wider bus or an equal-length feed, printed by the layout script and checked by a test of its wire list
     - vin is a 6 um metal4 bus, and layout/bacsint.tcl prints 2.28, 1.60, 0.79 and 0.10 ohm from the pin to integrators 0 to 3, a worst difference of 2.18 ohm; tests/test_vin_resistance.py recomputes it from the wire list with the sheet resistance of the kit's Magic tech file and fails over 4 ohm (commit f977bf8).
   * - R29
     - serious
     - both thresholds of every adc_bridge into d_cosim at VDD/2 of the corner; the function bench fails on any unknown phase after reset; every bridge delay and the d_cosim delay are set
     - the function bench's unknowns figure, 0 at tt, ss_cold and ff_hot (fresh-clone CI of commit 4bcd96b), which fails the run unless it is 0, and tests/test_cosim.py, which checks the count and fails a log without the check's proof line. A probe deck with a band of 0.6 to 1.2 V counted 68 cycles with an unknown phase in 2 us (doc/failures.rst). The two-range function bench bridges the decision and the range outputs the same way and prints unknowns = 0 at every corner (fresh-clone CI of commit 5c96b3c).
   * - R30
     - minor
     - the macro's configuration starts first in `make signoff`, on a core of its own; its function deck runs at the default truncation tolerance, since the routed sequencer counts every edge with it and the Read spacing check fails a miscounted slot (doc/failures.rst)
     - the fresh-clone CI of commit 4bcd96b: signoff/bacsint_macro.toml ended SIGNOFF PASS in 469 s, its function run on the whole extracted macro taking 427 s, and the whole CI took 1047 s. The same function run took 1012 s at `trtol=1` and 480 s at the default tolerance, with every Read within 0.35 mV (scratch copies of commit 150497a, doc/failures.rst). On the compact macro of commit f977bf8 signoff/bacsint_macro.toml took 414 s and the whole fresh-clone CI 1002 s. With the shares of commit e087b21 it took 446 s, and the whole fresh-clone CI 1329 s.
   * - R31
     - serious
     - idd_ma of the function bench is the co-simulated run's supply current plus that of the extracted sequencer run alone with its loads over its second rotation after reset, both printed, and the whole extracted macro's current beside it in the README
     - supply_current at tt, 0.909 mA at 7.5 uA units: 0.842 mA from the co-simulated run and 0.067 mA from the extracted sequencer alone over one rotation from the first Read slot, both printed, against 0.914 mA for the whole extracted macro with its transistor sequencer (fresh-clone CI of commit f3cdb0b). At 10 uA units it was 1.186 mA against 1.190 mA (fresh-clone CI of commit 4bcd96b). The sequencer draws more than the 0.045 mA that the review estimated. For bacsint_2r the function bench prints the same split at tt, 1.736 mA: 1.686 mA co-simulated and 0.050 mA of the routed two-range sequencer alone as transistors (fresh-clone CI of commit f3cdb0b), and 1.740 mA at the former staircase and Ri, against 1.7397 mA for the whole IP with that sequencer as transistors in `make function-compare-2r` (fresh-clone CI of commit 5c96b3c and a scratch clone with the files of commit 88f3b84).
   * - R32
     - serious
     - the LEF obstructs the whole macro on every routing layer, metal5 included, but for the pins, with a LEF test that fails on an uncovered layer
     - tests/test_macro_lef.py, which fails on any of li1 and metal1 to metal5 that the obstruction leaves open outside the pins and their spacing (case: metal5 open); the macro's LEF passes. Magic's `lef write -hide` obstructed only each layer's bounding box, so the abstract is written from a flattened copy with the boundary as its obstruction box (doc/failures.rst).
   * - R33
     - serious
     - the vdd and vss pins are the ring and its straps themselves (USE POWER, USE GROUND) on metal4 and metal5, reaching the boundary and wide enough for the supply current
     - tests/test_macro_lef.py, which fails on a power pin with no USE POWER or GROUND, one that does not reach the boundary, or one narrower than 2 mA needs at the current density of the kit's technology LEF (cases: a power pin off the edge, one with no USE); in the macro the narrowest power shape is 2 um against 0.29 um needed on metal4, and both vdd and vss reach the top and bottom edges.
   * - R34
     - serious
     - both tops run csi_opamp at one bias point, 7.5 uA units (iref 7.5 uA in bacsint, 15 uA into the two mirrors of bacsint_2r), and XRI is cut from 50.85 to 48.47 um, so that Ri + RSW1 + Rs falls from 20.39 to 19.84 kohm and code 3 gives G = 4.000 at tt on the extracted integrator
     - function_typical of both tops at tt, 1.92 mV for bacsint and 2.32 mV for bacsint_2r, with line gains of 3.998 and 3.995 (fresh-clone CI of commit f3cdb0b, extracted leaves, sequencer co-simulated), and `make gain-bias`, whose record doc/gain_bias.txt gives G at code 3 from 5 to 20 uA units at -40, 27 and 105 C with the fit G = G_inf (1 - a / I): G_inf 4.420 and a 0.704 uA at 27 C (tree of commit 5af2413 with the XRI and bias of commit 09607c4)
   * - R35
     - serious
     - the trim search starts at the usual code of the corner's process, steps towards the code that the measured gain predicts, and stops at the code proven nearest 4; the sequencer-alone runs for supply_current cover one rotation from the first Read slot; the two-range stability and noise rows, equal to bacsint's at one bias point, are dropped; bacsint's sequencer bench takes `trtol=3`, with its A/B at every corner, while the bacsint_2r sequencer keeps `trtol=1`, because `trtol=3` put 182 of its edges on wrong clock edges at ff_hot (doc/failures.rst); the shares of `make signoff` run eight processes on eight cores; `make check` ends with the simulation time of each bench and corner, planted faults included, read from the run folders (scripts/simulation_time.py, tests/test_simulation_time.py)
     - the time table of the fresh-clone CI: 7,125 s in the run of commit e087b21 and 7,534 s in that of f3cdb0b, against 12,825 s in the run of commit 09607c4 and about 13,600 s in that of b3154b3. The whole CI took 1329 s on commit e087b21 and 1555 s on f3cdb0b, whose shares left bacsint_2r ending 405 s after bacsint.
   * - R36
     - serious
     - both function staircases gain a full-scale move each way between consecutive Reads (bacsint from the bottom to the top and back, bacsint_2r across the coarse range and back), and both benches print the error at the ADC's instant of the Read after the largest rising and falling move, against the same Read at 195 ns (measure/readout.py, tests/test_settling.py)
     - function_corners of both tops with the new staircases (bacsint 0.80, 3.44 and 1.63 mV, bacsint_2r 0.76, 3.57 and 1.92 mV), and settle_mv of the function bench at every corner, in the datasheet's settling table: bacsint reads 0.03, 0.40 and 0.01 mV at tt, ss_cold and ff_hot against the 0.5 mV budget, bacsint_2r 0.91, 5.77 and 1.09 mV, whose budget stands in signoff/pending (fresh-clone CI of commit f3cdb0b)
   * - R37
     - serious
     - the model's op-amp is measured as -out/X from a current into X with its gate left on X, so that the feedthrough of C is in it, with one second pole and two zeros for all output levels; the op-amp acts on the first stage's large-signal input, measured by a DC sweep of the pair; the injection step comes from settled Reads
     - model_agreement of both tops (fresh-clone CI of commit f3cdb0b). bacsint's model bench reads 1.97, 2.07 and 1.10 mV at tt, ss_cold and ff_hot at 7.5 uA units, against 4.13, 4.03 and 3.73 mV with the dominant pole alone. bacsint_2r's function bench reads 3.12, 3.48 and 3.34 mV, and its row stands in signoff/pending: its worst Reads are a coarse Read still settling at 150 ns, a fine Read after its twin's overload that reads 3.1 mV under one of the same input, and a coarse line 0.5 % above the fine one at ff_hot.
   * - R38
     - minor
     - XRI is set from the gain measured at 7.5 uA units: 3.906 at code 3 with XRI at 50.85 um, and 1/G moves by 1.098e-5 per ohm in the trim-range bench, so Ri falls by 549 ohm (2.38 um of XRI)
     - the gain_bias bench at tt, 4.0001 at 7.5 uA units after the cut, and function_typical of both tops (R34)
   * - R39
     - minor
     - the two-range macro's budget is 0.42 mm2, or both mirrors share one strip over the driver column
     - not covered yet, because bacsint_2r is not drawn
