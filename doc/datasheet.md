# bacsint datasheet

bacsint is a gapless, offset-compensated charge successive integrator for the sensor front end of a SKY130 microcontroller. An input voltage across a resistor is integrated for 200 ns and the result is held for the on-chip ADC. Four integrators take turns through Sample, Read, Discharge and Precharge, so one of them is always sampling, and each stores its own op-amp offset in Precharge just before its Sample. The IP runs from one 1.8 V supply (1.62 to 1.98 V) over -40 to 105 C. The technique is that of "The CSI Chip, a CMOS Charge Successive Integrator with Wide Dynamic Range for the Telescope Array Project" (section III), and doc/porting.md records what changed in the move to 1.8 V devices.

## Block diagram

```
  vin  ----+--> csi_integrator 0 --+
  vref ----+--> csi_integrator 1 --+--> vout (SW4 of each) --> ADC, 2 pF
           +--> csi_integrator 2 --+
           +--> csi_integrator 3 --+
                  ^ switch drives          ^ ib0..ib3
           csi_nonoverlap x4          csi_bias <-- iref
                  ^ ph_s ph_r ph_d ph_p [3:0]
  clk, rst_n, comp_en --> csi_sequencer (sky130_fd_sc_hd)
  trim0_0..trim3_2 -----> Ri trim of each integrator
```

| block | content |
|---|---|
| csi_integrator | PMOS-input two-stage Miller op-amp, 2 pF cap_mim_m3_1 capacitor C, res_high_po input resistor Ri with a 3-bit trim, R5 and R6, transmission-gate switches SW1 to SW9 with half-size dummies on SW1 and SW6 |
| csi_bias | NMOS mirror of the 7.5 uA bench current to the four op-amps |
| csi_nonoverlap | gate-delay non-overlap generator and switch drivers, one for each integrator |
| csi_sequencer | divide-by-8 counter, one-hot 4-state ring and registered phase outputs, synthesised on sky130_fd_sc_hd |

## Ports

| pin | direction | function |
|---|---|---|
| vin | input | sensor voltage, 0 to 200 mV below vref, from a source of 100 ohm |
| vref | input | reference, 0.5 V |
| vout | output | Read output bus, 0.5 to 1.3 V into the 2 pF ADC sampling capacitor |
| iref | input | bias current of 7.5 uA, sunk by csi_bias |
| clk | input | 40 MHz clock, eight cycles to each phase slot |
| rst_n | input | asynchronous reset, active low, during which every integrator discharges |
| comp_en | input | offset compensation enable, sampled at each ring step |
| trimK_0, trimK_1, trimK_2 | input | static trim code of integrator K (K = 0 to 3), trimK_0 the least significant bit |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operation

The sequencer divides the clock by eight and steps a one-hot ring of four states, so every slot lasts 200 ns and all slots change on one clock edge. In ring state k, integrator k samples, k - 1 reads, k - 2 discharges and k + 1 precharges (indices modulo 4). One rotation is shown below.

| ring state (slot) | integrator 0 | integrator 1 | integrator 2 | integrator 3 |
|---|---|---|---|---|
| 0 (0 to 200 ns) | Sample | Precharge | Discharge | Read |
| 1 (200 to 400 ns) | Read | Sample | Precharge | Discharge |
| 2 (400 to 600 ns) | Discharge | Read | Sample | Precharge |
| 3 (600 to 800 ns) | Precharge | Discharge | Read | Sample |

The switches of an integrator follow its phase as below. C has plates A and B, X is the op-amp's inverting input, and the non-inverting input is held at VREF.

| switch | connects | closed in |
|---|---|---|
| SW1 | Ri to X | Sample |
| SW2, SW3 | B to out, A to X | every slot except Precharge counts 0 to 5 |
| SW4 | out to vout | Read |
| SW5, SW6 | R5 from X to VREF, R6 from out to X | Precharge counts 0 to 5 |
| SW7, SW8 | A to out, B to VREF | Precharge counts 0 to 5 |
| SW9 | A to B | Discharge |

Discharge shorts C with the op-amp as a follower. In Precharge the op-amp amplifies its own offset Vos by 1 + R6/R5 and C stores it. ph_p falls at count 6 of the Precharge slot, 50 ns before Sample, and SW2 and SW3 then close and reverse C into the feedback path, so the loop settles for two cycles before SW1 closes. Sample integrates the input current through Ri. Read holds the charge and drives vout through SW4. Every switch opens within a gate delay of the clock edge and closes t_no later, so each transition breaks before it makes, SW4 of two integrators on vout included. The Precharge slot of one integrator, from the last cycle of its Discharge slot (D) to the start of its Sample, is drawn below, one character to 6.25 ns, with = for a phase high or a switch closed and t_no about 5 ns at tt.

```
slot        D   Precharge                       Sample
count       7   0   1   2   3   4   5   6   7   0   1   2
            |   |   |   |   |   |   |   |   |   |   |   |
ph_p        ____========================____________________
SW5 to SW8  _____=======================____________________
SW2, SW3    ====_________________________===================
ph_s        ____________________________________============
SW1         _____________________________________===========
                                        |<50 ns>|
```

The Read output is

    Vout - VREF = G (VREF - Vin) + Vos (G - R6/R5) + Qinj/C,    G = T / (C (Ri + RSW1 + Rs) + 1/wu)

where T is the SW1 on-time (200 ns less the non-overlap), Rs the 100 ohm source and wu the op-amp's unity-gain frequency in rad/s. R6/R5 is 4, drawn from one res_high_po unit, and the trim centres G on 4, which leaves only the residual Vos (G - R6/R5). With comp_en low the Precharge slot becomes a second Discharge, and the offset reaches the output as Vos (1 + G), five times Vos.

While rst_n is low every integrator discharges. After reset an integrator is armed at the end of its first Precharge slot (a Precharge, or a second Discharge with comp_en low), and an unarmed integrator discharges through its Sample and Read slots. The first valid Read therefore comes in the third slot after reset. comp_en is sampled at the ring step, so a change takes effect from the next slot.

## Trim

Ri is a fixed res_high_po segment and three binary segments, each shorted by an NMOS while its trim bit is low. The trim pins take static 1.8 V logic levels. One code step is 13.4 % of the nominal Ri of 19.31 kohm at code 3, so Ri spans 0.60 to 1.54 of nominal. Ri rises with the code and the gain falls with it. Code 3 gives a gain of 4 at tt.

A part is trimmed once, at 27 C and 1.8 V, and the code is then held over supply and temperature. The gain of each integrator is measured from two input levels, 20 and 180 mV below VREF, and all four integrators get the one code whose mean gain lies nearest 4. Separate codes are not used, because they could split the gains of neighbouring integrators by a whole step (about 95 mV at full scale). The benches run the same search in ngspice (benches/trim.py). The offset bench runs it on each mismatch draw, the inl and function benches on the part without mismatch, and the function bench keeps code 3 at tt. After the search the gain lies within about half a step (6.5 %) of 4 at 27 C.

Magic's sky130A tech orders the MIM plane after metal4, so its extraction counts metal4 over metal3 under the top plate of every MIM unit (84 aF/um2, 43.9 fF on a 22.21 um unit extracted alone). In silicon the top plate shields that area. The extracted C is therefore about 4.4 % above the silicon's, and so is the op-amp's Miller capacitor, and a part on silicon reads about 4 % more gain at the same code than the benches. Ri was sized to the extracted gain, so the code that the benches show is not the code of a real part. The trim search measures every part and picks its code on silicon. The step was widened from 10.1 % to 13 % so that the range keeps a code to spare at both ends on silicon as well. The trim-range bench gives the gain at both ends of the range, at 27 C and 1.8 V on each corner's process and passives, on the extracted integrator as it is and with that count taken off every MIM unit (272 fF across C and the Miller capacitor together, `make trim-range-silicon`, configuration crossings/silicon_mim.toml). The code for a gain of 4 is interpolated between both ends, with 1/G linear in the code.

| corner | extracted, gain at codes 0 and 7 | code for a gain of 4 | chosen code and its gain | as on silicon, gain at codes 0 and 7 | code for a gain of 4 | chosen code and its gain |
|---|---|---|---|---|---|---|
| tt | 6.034, 2.756 | 2.99 | 3, 4.004 | 6.353, 2.886 | 3.43 | 3, 4.210 |
| ss_cold | 4.861, 2.200 | 1.25 | 1, 4.150 | 5.113, 2.299 | 1.59 | 2, 3.792 |
| ff_hot | 7.181, 3.559 | 5.47 | 6, 3.850 | 7.127, 3.741 | 6.05 | 6, 4.048 |

These figures come from `signoff sim signoff/bacsint.toml trim_range` and `signoff sim crossings/silicon_mim.toml trim_range` at each corner on the extracted integrator with the 13 % step at the former 10 uA units and XRI (scratch clone of commit a3648e7 with the new resistor lengths, which commit 0ed0ad1 carries); the gains at the chosen codes come from a copy of the bench that ran those codes as well. Every chosen code lies between 1 and 6, so a code is left to spare at both ends as extracted and on silicon, and the largest gain error at the chosen code is 5.2 %. At 7.5 uA units with XRI at 48.47 um the extracted integrator gives gains of 6.012 and 2.754 at codes 0 and 7 at tt (code 2.98 for a gain of 4), 4.869 and 2.202 at ss_cold (1.26) and 7.182 and 3.548 at ff_hot (5.44), so the chosen codes 3, 1 and 6 keep a code to spare at both ends (`signoff sim signoff/bacsint.toml trim_range` at each corner on the tree of commit 5af2413 with the changes of commit 09607c4). The columns as on silicon were not run again at 7.5 uA units.

## Bias point

Both tops run their op-amps on 7.5 uA units: bacsint sinks 7.5 uA at iref, and bacsint_2r feeds 15 uA into the reference diodes of its two mirrors in parallel. The gain depends on the op-amp's bias through the 1/wu term, so Ri's nominal holds at one bias only. XRI was cut from 50.85 to 48.47 um, which takes Ri + RSW1 + Rs from 20.39 to 19.84 kohm at code 3 and the gain at tt from 3.906 to 4.000 on the extracted integrator. The gain at code 3 against the unit current is below, for the four extracted integrators with their drivers and bias at tt and 1.8 V, from the 20 and 180 mV levels (`make gain-bias`, doc/gain_bias.txt, run on the tree of commit 5af2413 with the XRI and bias of commit 09607c4, extracted leaves). The fit G = G_inf (1 - a / I) follows every point within 0.21 %.

| unit current | -40 C | 27 C | 105 C |
|---|---|---|---|
| 5 uA | 4.017 | 3.801 | 3.569 |
| 7.5 uA | 4.208 | 4.000 | 3.759 |
| 10 uA | 4.306 | 4.105 | 3.859 |
| 15 uA | 4.407 | 4.213 | 3.956 |
| 20 uA | 4.459 | 4.268 | 3.989 |
| G_inf of the fit | 4.602 | 4.420 | 4.139 |
| a of the fit | 0.638 uA | 0.704 uA | 0.687 uA |

![Gain against the op-amp's unit current](gain_bias.png)

The 1/wu term takes a / I, about 9.4 %, of the gain at 7.5 uA units and 27 C. The other route, fewer second-stage units at 10 uA, keeps the gain but lowered the phase margin at ff_hot from 67 to 36 deg on a scratch copy of the schematic, and was not taken.

## Specifications

The IP is judged at three corners of process, supply, temperature and passives.

| corner | process | supply | temperature | res_high_po and MIM |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 105 C | low |

Every figure in this section comes from a fresh-clone run of commit f3cdb0b with an empty HOME (`bash .ci/run`, which builds everything from source, runs the tests and then `signoff run` on each configuration in signoff/). The fresh-clone run of commit e087b21, which differs only in the shares of the cores, gave the same figure in every run folder and took 1329 s in all on eight cores. Every bench of signoff/bacsint.toml simulates the extracted leaves: the integrator, the bias mirror and the non-overlap drivers drawn in Magic, each extracted by Magic with capacitance only. The top level between them is the schematic netlist/bacsint.spice with the wire loads of benches/bacsint_wires.spice, taken from the extracted macro. The function bench co-simulates the sequencer's routed gate netlist in Icarus (see Sequencer in the benches below), and the sequencer bench runs the sequencer's routed block, extracted, alone. The op-amps run on 7.5 uA units. signoff/bacsint.toml ended SIGNOFF PASS, with 16 of 16 rows and 3 of 3 planted faults, in 976 s (1148 s on three cores in the run of e087b21). The noise row is taken at 105 C at each corner's process and supply. Offset figures cover eight fixed mismatch seeds, and every other bench runs without mismatch.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| function_typical, every Read output of the whole IP against VREF + 4 (VREF - Vin) | at most 10 mV | 1.92 mV | tt only | tt only | extracted leaves, sequencer co-simulated |
| function_typical of the whole extracted macro (signoff/bacsint_macro.toml) | at most 10 mV | 3.10 mV | tt only | tt only | extracted macro with its transistor sequencer |
| function_corners, every Read output of the whole IP against one least-squares line | at most 8 mV | 0.80 mV | 3.44 mV | 1.63 mV | extracted leaves, sequencer co-simulated |
| supply_current of the whole IP | at most 2 mA | 0.909 mA: 0.842 mA co-simulated and 0.067 mA of the sequencer alone (0.914 mA for the extracted macro) | tt only | tt only | extracted leaves and sequencer |
| inl, one integrator, 16 levels, 150 ns into Read | at most 4 mV | 0.22 mV | 2.32 mV | 0.33 mV | extracted leaves |
| offset_spread, eight seeds, least to worst | at most 8 mV (stretch 4 mV) | 0.28 to 0.62 mV | 0.18 to 0.90 mV | 0.32 to 1.21 mV | extracted leaves |
| noise at 105 C, Precharge-stored plus Sample-window, .noise estimate | at most 600 uV (stretch 400 uV) | 296 uV | 271 uV | 325 uV | extracted integrator and mirror |
| phase_margin, worst of Precharge, Sample and Read | at least 50 deg | 70.2 deg | 75.9 deg | 63.6 deg | extracted integrator and mirror |
| nonoverlap, SW5, SW7 and SW8 open to SW2 and SW3 closed | 2 to 12 ns | 5.11 ns | 7.87 ns | 3.99 ns | extracted driver and integrator, macro wire loads |
| model_agreement, model against transistors on the Read output | within 3 mV | 1.97 mV | 2.07 mV | 1.10 mV | model against extracted leaves |

function_typical is judged at tt alone, because the nominal code sets the nominal gain at tt only, and the specification states the supply current at 1.8 V and 27 C. Every row is met at every corner, and both stretch rows are met as well.

The sequencer's routed block is judged alone at transistor level by two rows of the project, which the specification does not state. The sequencer bench clocks the extracted block from reset for two rotations through the function bench's sources, with the wire loads and the four extracted drivers of the macro as its load, and compares its phase edges with those of the RTL under the same stimulus in Icarus. The skew limit keeps the least non-overlap margin above the 2 ns floor (3.99 ns at ff_hot in the fresh-clone run of f3cdb0b). The edge runs take `trtol=3`, which moved no edge and the skew by at most 0.014 ns against `trtol=1` (doc/failures.rst).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sequencer_edges, phase edges on another clock edge than the RTL gives, 64 clock edges | 0 | 0 | 0 | 0 |
| sequencer_skew, worst spread of the phase edges of one clock edge | at most 2 ns | 0.41 ns | 0.83 ns | 0.34 ns |
| mean clock-to-phase delay, rising and falling phases | | 1.16, 0.98 ns | 1.98, 1.57 ns | 0.88, 0.71 ns |
| supply current of the sequencer alone, second rotation, at trtol=3 | | 0.068 mA | 0.059 mA | 0.086 mA |

The benches print further figures that no row judges. They come from the same run and the same netlists.

| figure | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim code of the 27 C search | offset, inl, function | 3 | 1 | 6 |
| gain spread among the four integrators at 27 C, eight seeds | offset | 0.43 to 1.08 % | 0.47 to 1.22 % | 0.28 to 1.12 % |
| offset spread without compensation, same seeds | offset | 4.9 to 17.5 mV | 5.1 to 18.5 mV | 4.6 to 16.1 mV |
| mean gain at the chosen code, 27 C and 1.8 V | function | code 3 | 4.158 | 3.844 |
| gain of one integrator at the corner | inl | 4.001 | 4.287 | 3.650 |
| top Read output of one integrator | inl | 1.299 V | 1.356 V | 1.228 V |
| gain and top Read output of the whole IP | function | 3.998, 1.298 V | 4.271, 1.352 V | 3.644, 1.226 V |
| supply current of the whole IP less its sequencer, co-simulated | function | 0.842 mA | 0.820 mA | 0.868 mA |
| unity-gain frequency of the op-amp with its Sample load | model | 27.0 MHz | 28.0 MHz | 26.4 MHz |
| settling from SW2 and SW3 closed to SW1 closed | nonoverlap | 49.6 ns | 49.0 ns | 49.8 ns |

### Read settling

A full-scale Read settles more slowly at 7.5 uA units than at 10 uA, because the op-amp slews on its second-stage current. Both function staircases therefore hold a full-scale move each way between consecutive Reads, and the function bench gives the error at the ADC's instant, 150 ns into the Read slot, of the Read after the largest rising and the largest falling move, against the same Read at 195 ns, shortly before SW4 and the mux open. The budget is 0.5 mV, the settling share of the INL budget. bacsint connects the ADC through SW4 from the start of the slot, about 139 ns before the sample, and bacsint_2r through the mux from count 2, about 95 ns before it. The figures come from the same fresh-clone run (function benches, extracted leaves, sequencer co-simulated).

| top | move | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bacsint | largest rise, bottom to top | 0.80 V, -0.03 mV | 0.85 V, -0.40 mV | 0.73 V, -0.01 mV |
| bacsint | largest fall, top to bottom | 0.80 V, 0.00 mV | 0.85 V, 0.00 mV | 0.73 V, 0.00 mV |
| bacsint_2r | largest rise, coarse range from just past the threshold to the top | 0.74 V, -0.91 mV | 0.80 V, +5.77 mV | 0.68 V, +1.09 mV |
| bacsint_2r | largest fall, coarse range from the top to just past the threshold | 0.74 V, -0.01 mV | 0.80 V, -0.01 mV | 0.68 V, +0.01 mV |

bacsint meets the budget at every corner. bacsint_2r misses it after the rise at every corner, because the op-amp slews the 2 pF from the last coarse Read, about 0.55 V, and the ADC node overshoots before it settles. Its budget stands in signoff/pending until its Read timing changes. The rough read_settle bench (one extracted integrator in Read through a gate of SW4's size into 2 pF that starts 0.8 V away, ideal gate edges) gives the same picture at ss_cold: 161 ns to settle within 0.1 mV rising and 75 ns falling at 7.5 uA units (read_settle_2r at ss_cold on the tree of commit 5af2413 with the new bias), against 127 ns rising at 10 uA (a scratch clone with the files of commit 4aef024).

The gain and the top Read output of one integrator at each corner's process, supply and passives, at -40, 27 and 105 C, are given below. Each comes from `signoff sim signoff/bacsint.toml inl --corner C --at temp=-40,27,105` on the tree of commit 0c23a96, on the extracted leaves at 7.5 uA units, with the code of the corner's own 27 C trim step at 1.8 V held at the corner's supply and at each temperature. The top Read output is that of the highest of the 16 levels, 200 mV below VREF.

| corner | code | -40 C | 27 C | 105 C |
|---|---|---|---|---|
| tt, 1.8 V, typical passives | 3 | 4.209, 1.340 V | 4.001, 1.299 V | 3.760, 1.251 V |
| ss, 1.62 V, high passives | 1 | 4.287, 1.356 V | 4.060, 1.311 V | 3.806, 1.261 V |
| ff, 1.98 V, low passives | 6 | 4.073, 1.313 V | 3.881, 1.274 V | 3.650, 1.228 V |

At every corner the gain falls by about 6 % from 27 to 105 C and rises by about 5 % from 27 to -40 C, mostly from the temperature coefficient of res_high_po. With three trim pins, a trim held from 27 C and the kit's resistors as modelled, a top Read output of 1.28 V at 105 C is out of reach at any corner, and at ff with low passives the chosen code leaves the gain 3.0 % under 4 already at 27 C (signoff/pending, top_read_output_hot).

The sequencer's rows run once, without transistor corners. The logic bench runs the RTL, and the gate netlist read back from the stock flow's final routed netlist that every bench simulates, in Icarus, and the stock OpenROAD flow times its own slow and fast Liberty corners with a 5 % derate.

| row | limit | figure | source |
|---|---|---|---|
| logic_bench, failed checks against the reference model | 0 | 0 | Icarus, RTL and gate netlist |
| logic_reset, outputs still unknown after reset | 0 | 0 | Icarus, RTL and gate netlist |
| flow_setup_slack, worst at slow and fast | at least 0 ns | 18.04 ns | OpenROAD, routed |
| flow_hold_slack, worst at slow and fast | at least 0 ns | 0.276 ns | OpenROAD, routed |
| flow_violations, routing and antenna | 0 | 0 | OpenROAD, routed |

Each drawn leaf and the macro are also judged in a configuration of kind analog of their own, in the same run. Each ends SIGNOFF PASS.

| configuration | checks | result |
|---|---|---|
| signoff/csi_integrator.toml | DRC, LVS, pex, phase_margin of the integrator alone with a bench bias current, planted layout fault | no DRC error, LVS match, 70.3, 76.2 and 63.6 deg at tt, ss_cold and ff_hot (at least 50), the fault (SW6's NMOS gate on the drive of its PMOS) caught by LVS |
| signoff/csi_bias.toml | DRC, LVS, pex, phase_margin with the integrator biased from the extracted mirror | no DRC error, LVS match, 70.2, 75.9 and 63.6 deg |
| signoff/csi_nonoverlap.toml | DRC, LVS, pex, nonoverlap of the driver alone with its integrator's switch gates as load | no DRC error, LVS match, 5.02, 7.91 and 3.97 ns (2 to 12 ns) |
| signoff/bacsint_macro.toml | DRC, LVS, pex and LEF of the whole macro, function_typical on the whole extracted macro with its transistor sequencer at tt | no DRC error, LVS match, LEF true of the layout, 0.205 mm2, 3.10 mV (at most 10 mV) and 0.914 mA, in 498 s |

Antenna and density rules are not run by any of these checks.

The planted faults of signoff/bacsint.toml are caught in the same run, each rerunning its own row at every corner in a patched copy whose leaves are drawn again.

| planted fault | row that fails |
|---|---|
| XN2 of every delay chain of the driver drawn and listed at l = 10.8 um in place of 2.7 um, so SW2 and SW3 close long after SW5, SW7 and SW8 open | nonoverlap, 14.3, 20.5 and 12.0 ns at tt, ss_cold and ff_hot |
| both units of XM1 of the bias mirror drawn and listed at w = 40 um in place of 4 um, so ib1 mirrors ten times the reference | inl, 39.7 and 9.9 mV at tt and ff_hot (1.70 mV at ss_cold) |
| the sequencer's Precharge end test written <= in place of <, so ph_p stays high through count 6 | logic_bench, 126 failed checks |

## Sequencer in the benches

The transistor sequencer once took 94 % of the function deck's time, so the function bench co-simulates the sequencer's routed gate netlist in Icarus through ngspice's d_cosim at every corner. The gate netlist is the one that the logic bench runs, read back from the stock flow's final routed netlist. Its clock, reset and comp_en enter through adc bridges whose two thresholds both sit at VDD/2 of the corner, because a real clock edge would otherwise read as unknown and drive the counter and every phase to x. Each of its 16 phases leaves through a dac bridge with the Liberty clock-to-Q and output edge of the flip-flop that drives it, at the corner's nearest Liberty and at the line's load, and then through that flip-flop's output resistance into the wire loads and drivers of the macro. Every bridge delay and the d_cosim delay are set, and the bench fails on any unknown phase after reset. Icarus draws nothing from vdd, so at tt the bench also runs the extracted sequencer alone with its loads and adds its supply current. The whole extracted macro keeps its transistor sequencer in signoff/bacsint_macro.toml.

`make -j2 function-compare` runs the function deck at tt with both sequencers and pairs every Read. It was not run again at 7.5 uA units. In the run of commit 4bcd96b, at 10 uA units and on the staircase before its full-scale moves, the co-simulated Reads lie higher by 0 to 2.21 mV, rising with the level, with a gain of 4.003 against 3.993. The extracted sequencer rises later after the clock than it falls (1.54 ns against 1.09 ns), so its phase pulses, Sample included, are a little shorter than the co-simulated ones. Both decks ran at `trtol=1`, which ngspice sets by itself for the co-simulated one. The transistor deck took 1045 s and the co-simulated deck, with its sequencer run alone, 481 s.

| Read | integrator | start (us) | co-simulated (V) | transistor (V) | difference (mV) |
|---|---|---|---|---|---|
| 0 | 1 | 0.7113 | 0.49879 | 0.49879 | +0.00 |
| 1 | 2 | 0.9114 | 0.55202 | 0.55189 | +0.13 |
| 2 | 3 | 1.1115 | 0.60524 | 0.60494 | +0.30 |
| 3 | 0 | 1.3112 | 0.65870 | 0.65836 | +0.34 |
| 4 | 1 | 1.5113 | 0.71208 | 0.71157 | +0.51 |
| 5 | 2 | 1.7114 | 0.76542 | 0.76469 | +0.73 |
| 6 | 3 | 1.9115 | 0.81873 | 0.81780 | +0.93 |
| 7 | 0 | 2.1112 | 0.87230 | 0.87151 | +0.79 |
| 8 | 1 | 2.3113 | 0.92556 | 0.92455 | +1.01 |
| 9 | 2 | 2.5114 | 0.97878 | 0.97746 | +1.32 |
| 10 | 3 | 2.7115 | 1.03201 | 1.03044 | +1.57 |
| 11 | 0 | 2.9112 | 1.08578 | 1.08456 | +1.22 |
| 12 | 1 | 3.1113 | 1.13912 | 1.13760 | +1.52 |
| 13 | 2 | 3.3114 | 1.19242 | 1.19052 | +1.90 |
| 14 | 3 | 3.5115 | 1.24569 | 1.24348 | +2.21 |
| 15 | 0 | 3.7112 | 1.29958 | 1.29789 | +1.69 |

## Crossings

The CI corners pair slow transistors with high passives and a low supply with cold. Three crossings of the specification's ranges are therefore run once outside CI by `make -j6 -k crossings`: ss at -40 C and 1.62 V with low passives, ff at 105 C and 1.62 V with typical passives, and ff at -40 C and 1.98 V with high passives. Every row that CI judges holds at all three in the run of commit f94713b, on the extracted integrator. The worst figures there are an INL of 1.12 mV, an offset spread of 1.18 mV, a noise of 291 uV, a phase margin of 64.9 deg and a non-overlap of 3.05 to 6.96 ns. At ff, 105 C and 1.62 V the gain trimmed at 27 C falls to 3.67, so the top Read output is 1.233 V, and the op-amp's open-loop gain is 59.7 to 63.5 dB over 0.45 to 1.3 V. Both stand in signoff/pending. The trim search picks codes 6 and 1 at the two crossings with extreme passives, which leaves one code to spare at each end of the range. The full table is in doc/crossings.rst.

## Plots

The plots are drawn by scripts/plots.py from the run folder of the fresh-clone run of commit f3cdb0b (`make plots RUN="fresh-clone run of commit f3cdb0b"` after `make check`). Each names that run in its title, and every curve comes from the extracted leaves.

![Transfer and INL](transfer_inl.png)

The transfer and INL plot shows the Read output of one integrator 150 ns into Read for each of the 16 input levels, at the trim code of its own 27 C search, and the residual of each level from the least-squares line.

![Offset spread](offset_spread.png)

The offset plot shows, for each of the eight mismatch seeds at each corner, the spread of the four Read outputs at vin = VREF with compensation and, for the same seed and trim code, without it.

![Noise density](noise.png)

The noise plot shows the .noise density across C at 105 C in Precharge and in Sample. The Sample density is shown before the weighting by 4 sin^2(pi f T) that turns it into the 195 ns window, and the legend gives the total of both phases at each corner.

![Loop gain at tt](loop_gain_tt.png)

![Loop gain at ss_cold](loop_gain_ss_cold.png)

![Loop gain at ff_hot](loop_gain_ff_hot.png)

The loop-gain plots show the op-amp loop by Tian's method in Precharge, and in Sample and Read with the output held at 0.5, 0.9 and 1.3 V by the bench fixture. In Sample the loop gain starts below one and rises through it before it falls again, because Ri and C make the feedback factor a high-pass, so only the crossings down through one are judged.

## Model

The Python model (model/integrator.py) gives the Read output as Vout - VREF = G (VREF - Vin) + Vos (G - R6/R5) + Qinj/C, with G = T / (C (Ri + RSW1 + Rs) + 1/wu), where T is the SW1 on-time and wu the op-amp's unity-gain frequency. The ramp is solved over the window with the op-amp's response A(s) = -out/X, measured with its gate left on X so that the feedthrough of C through the op-amp's output impedance is in it: A0 and the unity-gain frequency at each output level, and one second pole and two zeros fitted over 0.2 to 20 MHz for all levels. The op-amp acts on the first stage's large-signal input, because the ramp holds X about 25 mV off balance at full scale, where the input pair delivers about 1 % less current than its small-signal gm gives. At the start of the window X steps as SW1 shares the charge of the input side, and C carries the step to out while the loop pulls X back. The resistance of SW2 and SW3 in series with C and of Ri are taken at each level, and the injection step from the settled Reads at zero input. The model bench (benches/model.py) takes every parameter from block runs at the corner and compares the model with a six-level staircase of one integrator at the code of its own 27 C trim step. The parameters below come from the fresh-clone run of commit f3cdb0b, on the extracted integrator at 7.5 uA units. Where the fit puts the second pole at its 1 GHz bound, the op-amp's response is its dominant pole and the two zeros.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim code | 3 | 1 | 6 |
| T, SW1 on-time | 195.26 ns | 193.10 ns | 196.16 ns |
| op-amp GBW with its Sample load | 27.0 MHz | 28.0 MHz | 26.4 MHz |
| op-amp A0 | 74.0 dB | 75.0 dB | 70.7 dB |
| second pole, and the time constants of the two zeros | 1 GHz, -2.79 and 0.39 ns | 1 GHz, -1.60 and 0.73 ns | 26.3 MHz, -3.50 and 5.82 ns |
| input pair's current short of its small-signal value at 25 mV | 0.79 % | 1.08 % | 1.02 % |
| Ri + RSW1 + Rs at the code | 19.84 kohm | 16.39 kohm | 24.79 kohm |
| C with its extracted wiring | 2.167 pF | 2.415 pF | 1.934 pF |
| R6/R5 with its switches | 4.036 | 4.120 | 4.017 |
| injection step at the output | -1.50 mV | -0.93 mV | -1.87 mV |
| model gain from its Reads, transistor gain, both as least-squares lines | 4.011, 4.000 | 4.295, 4.284 | 3.656, 3.648 |
| worst model error on the Read output (at most 3 mV) | 1.97 mV | 2.07 mV | 1.10 mV |

The model's gain still lies about 0.25 % above the transistors' at every corner. The Sample ramp lifts the op-amp's bias line by about 1 mV through the second-stage load, which lowers the tail current by about 1.2 % in a transistor run at tt, and the model does not take this in.

Records too long for CI come from the model with these parameters (`make model-transfer model-spread`, from `signoff sim signoff/bacsint.toml model` at each corner on the tree of commit 85344a3, the parameters of the table above). The 256-level transfer of one trimmed integrator gives an INL of 0.13, 2.20 and 0.25 mV at tt, ss_cold and ff_hot (doc/model_transfer.txt). Over 1000 mismatch draws the compensated offset spread reaches at most 0.31, 1.40 and 2.71 mV against the 8 mV row, and the uncompensated spread about 42 mV (doc/model_spread.txt). The spread takes its Ri, C and R6/R5 sigmas from the drawn sizes and the kit's mismatch coefficients, and its op-amp offset sigma of 1.5 mV from the op-amp's budget, not from a block run. The plot below sets the model's residual offset against an op-amp offset injected by a bench source, compensated and not, beside transistor points of one integrator at tt (`make model-offset-plot`).

![Residual offset against op-amp offset](model_offset.png)

## Not met or not built

The items below stand in signoff/pending as the project's own rows. No specification row states their figures, so the CI run ends SIGNOFF PASS all the same.

| item | state |
|---|---|
| top Read output at 105 C | not met. The gain trimmed near 4 at 27 C falls by about 6 % at 105 C, so the top Read output is 1.226 V at ff, 1.98 V, 105 C with low passives (function bench at 7.5 uA units), 1.251 V at tt and 105 C and 1.261 V at ss, 1.62 V, 105 C (inl bench at 105 C), short of the 1.28 V that the output range needs (see the table of gain against temperature above). |
| op-amp open-loop gain | not met. The op-amp is budgeted for 70 dB from 0.45 V to VDD - 0.25 V. At 10 uA units the op-amp bench gave 66.5 dB at out = 1.55 V at tt, 63.8 to 68.5 dB over 0.45 to 1.55 V at ff_hot, and 59.7 to 63.5 dB over 0.45 to 1.3 V at the ff, 105 C, 1.62 V crossing, on the op-amp's schematic. A copy of the bench with levels at 1.37 and 1.73 V added gives 69.6 dB at 1.37 V at ss_cold and 60.0 dB at 1.73 V at ff_hot (commit 82bdd06, schematic). Three changes of the op-amp were tried and none is kept (Design failures, "The op-amp's open-loop gain misses its budget"). At 7.5 uA units it gives 68.2 to 74.0 dB at tt over its output range (Two-range version below). The INL row is met at every corner regardless. |

The noise row is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The model's noise counts white noise only. The stretch rows (offset spread at most 4 mV, noise at most 400 uV) are printed and gate nothing. The two-range version is described in its own section below, with the rows that it still misses: model_agreement, and the settling of a full-scale coarse Read at the ADC's instant.

## Two-range version (bacsint_2r)

bacsint_2r widens the dynamic range as the reference paper does (section II): a coarse bank of four integrators reads vin, a fine bank of four reads vin_f, the same signal amplified 16 times off the IP, and a clocked comparator hands the Read to the coarse bank once the fine output passes a threshold. It is a second top (netlist/bacsint_2r.spice) built from the blocks of bacsint, and it is not drawn yet.

```
  vin   --> 4 x csi_integrator (coarse) --SW4--> vout_c --+
  vin_f --> 4 x csi_integrator (fine)   --SW4--> vout_f --+--> csi_outmux --> vout --> ADC, 2 pF
                                                  |        |
                                   vth --> csi_comparator --+--> csi_sequencer_2r --> rng, mux selects
```

| block | content |
|---|---|
| csi_integrator, csi_nonoverlap | eight of each, as in bacsint; coarse and fine integrator K share the phases of slot K |
| csi_bias | two, one for each bank, both fed from iref |
| csi_comparator | StrongARM latch with an NMOS input pair (6 um by 0.5 um) and a weak tail, a pair of inverters and a NOR set-reset latch; no static current |
| csi_outmux | two transmission gates of five times SW4, with drivers whose enables wait for the other gate to read open |
| csi_sequencer_2r | csi_sequencer and a range block with its own count, routed by the stock flow (45.9 um by 89.8 um, 108 logic cells) |

| pin | direction | function |
|---|---|---|
| vin | input | coarse input, 0 to 200 mV below vref, from a source of 100 ohm |
| vin_f | input | fine input, VREF - 16 (VREF - vin) from the external amplifier through 100 ohm, clipping at ground |
| vth | input | range threshold, 1.25 V |
| vout | output | Read output of the range that rng names, into the 2 pF ADC sampling capacitor |
| rng | output | range flag, 1 coarse and 0 fine, valid from count 2 of a Read slot to count 2 of the next |
| iref | input | 15 uA, which the two bank mirrors share, so that every op-amp runs on 7.5 uA units |
| trimcK_0..2, trimfK_0..2 | input | static trim code of coarse and fine integrator K |
| clk, rst_n, comp_en, vref, vdd, vss | | as bacsint |

### Read slot

Counts are cycles of the 40 MHz clock, eight to a 200 ns slot, and count 0 starts with the slot's phase change.

| count | time | event |
|---|---|---|
| 0 | 0 ns | both SW4 of the reading pair close, each onto its own bank bus; the output mux opens, so the ADC capacitor holds |
| 1 | 25 ns | strobe rises and the comparator decides vout_f against vth |
| 2 | 50 ns | the decision is registered as rng and the mux closes onto the chosen bus, break before make |
| 6 | 150 ns | the ADC samples vout |

The range block strobes only in Read slots, so strobe, the mux selects and rng stay low for the two slots after reset that read nothing. Every fine integrator saturates while the coarse range is in use. Its Discharge shorts C through the op-amp follower and its Precharge then stores a fresh offset, so it is back on its line by its next Sample.

### Transfer

Below the switch point the fine range reads VREF + 4 x 16 (VREF - vin), and above it the coarse range reads VREF + 4 (VREF - vin). The fine output reaches vth = 1.25 V at VREF - vin = 11.7 mV, where the coarse output is 0.547 V, so the ADC capacitor moves by at most about 0.8 V between two valid Reads. The comparator's offset moves only the switch point, where both ranges are linear.

### Figures

The figures below come from the fresh-clone run of commit f3cdb0b, with the leaves drawn and extracted as in bacsint, the top a schematic with the estimated wire loads of benches/bacsint_2r_wires.spice (scripts/wire_estimate_2r.py, from the drawn bacsint), the routed sequencer co-simulated and the comparator and the mux as schematics. The op-amps run on 7.5 uA units, as in bacsint, so the phase margin and noise are those of bacsint's rows. The staircase has twelve Reads: four fine levels, the last near the top, then four coarse ones that run from just past the threshold to the top, back to just past it and to mid-range, then four fine ones whose first lies near the top. Every fine output stays at least 20 mV from the threshold over gains of 3.6 to 4.3, the span of the corners, so that the comparator's offset cannot move a Read to the other range. signoff/bacsint_2r.toml ended SIGNOFF OPEN in 1381 s (942 s on four cores in the run of e087b21), with 15 of its 16 rows and 2 of 2 planted faults met, its one failed row on the pending list.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, every Read against VREF + 4 (VREF - the input of its range) | at most 10 mV | 2.32 mV | tt only | tt only |
| function_corners, every Read against the line of its range | at most 8 mV | 0.76 mV | 3.57 mV | 1.92 mV |
| supply_current, both banks running | at most 2 mA | 1.736 mA: 1.686 mA co-simulated and 0.050 mA of the sequencer alone | tt only | tt only |
| range_errors, rng against vout_f at the strobe beyond 20 mV | 0 | 0 | 0 | 0 |
| recovery, first fine Read after an own coarse-range Sample, four Reads | at most 4 mV | 0.64 mV | 1.34 mV | 1.92 mV |
| range_change, Read after each worst change of range | at most 4 mV | 0.64 mV | 1.64 mV | 1.92 mV |
| model_agreement, the model's Read of the range it selects | within 3 mV | 3.12 mV, not met | 3.48 mV, not met | 3.34 mV, not met |
| comparator_offset, eight seeds | within 20 mV | -2.66 to 5.66 mV | tt only | tt only |
| comparator_decision, 1 mV overdrive | at most 10 ns | 3.05 ns | 3.60 ns | 2.65 ns |
| sequencer_2r_edges, edges of the routed sequencer as transistors on another clock edge than the RTL gives | 0 | 0 | 0 | 0 |
| sequencer_2r_skew, worst spread of the phase and range edges of one clock edge | at most 2 ns | 0.19 ns | 0.35 ns | 0.13 ns |
| gain of the coarse and fine lines | | 3.995, 3.995 | 4.291, 4.279 (code 1) | 3.668, 3.649 (code 6) |

The model misses by a little at every corner, and each worst Read is one that the transistors themselves give differently from a Read of the same input. At tt it is the coarse top after the full-scale rise, which is still 0.91 mV from its settled level at 150 ns (Read settling). At ss_cold it is the first fine Read after its twin's coarse-range Sample, which reads 3.1 mV under the Read of the same input one rotation before it. At ff_hot the coarse line reads 0.5 % above the fine line while the fine twins are railed, which one integrator model cannot follow. The recovery row, against the fine line, is met at every corner.

The comparator's kickback peaks at 8.4 to 10.3 mV on the fine bus and settles 11.7 to 12.9 ns after the strobe, well before count 2 (comparator bench, same run). The output mux has 56 to 94 ohm at 0.5 V and about 155 ohm at 1.3 V on either path, and its break-before-make gap is 0.16 to 0.32 ns (`signoff sim signoff/bacsint_2r.toml outmux` in a scratch clone of commit 6ec1832 with the files of commit 41f4c21, schematic). The routed two-range sequencer also runs alone as transistors at every corner, two rotations from reset into its drivers, the comparator, the mux and the estimated wire loads, against the edges of its RTL (sequencer_2r bench, `trtol=1`). `make function-compare-2r` ran the function deck at tt with that sequencer as transistors beside the co-simulated run at 10 uA units, where every Read took the same range and the Reads differed by 0.23 mV at most (a scratch clone of commit 41f4c21 with the files of commit 88f3b84); it was not run again at 7.5 uA units.

In the same run the two-range function bench took 728 s at tt, the routed sequencer alone as transistors over one rotation for the supply current included, 325 s at ss_cold and 291 s at ff_hot.

Both figures below are the function bench's at tt in the same run, the leaves extracted and the sequencer's own current from its routed netlist alone as transistors.

| version | supply current at 1.8 V and 27 C | of which op-amps and drivers | sequencer |
|---|---|---|---|
| bacsint | 0.909 mA | 0.842 mA | 0.067 mA |
| bacsint_2r | 1.736 mA | 1.686 mA, with the comparator and the mux | 0.050 mA |

The dynamic range, full scale over the fine range's noise referred to the coarse input, is estimated at 92.7 dB at tt: 200 mV against 4.6 uV rms, which is the Read output noise at 105 C at 7.5 uA units (296 uV rms, .noise estimate of the noise row) divided by the fine range's gain of 64. With the 325 uV of ff_hot it is 91.9 dB. The external amplifier's own noise is not counted.

At 7.5 uA units the op-amp draws 204 to 208 uA at tt over its output range, its A0 is 68.2 to 74.0 dB, its open-loop GBW into 2 pF 26.5 to 27.1 MHz against 34.4 to 35.3 MHz at 10 uA, and it slews at 15.2 and 19.6 V/us rising and falling into 2 pF (`make opamp-gain-2r` and the former opamp_bacsint bench, now opamp_10ua, op-amp schematic on the extracted mirror, in a scratch clone of commit 6ec1832 with the files of commit 4aef024).

## Budgets against the design

The plan budgeted each block before it was built. Where the design has moved, the figure it now has is given with the run that gives it.

| quantity | budget | now | run |
|---|---|---|---|
| Ri + RSW1 + Rs at the chosen code | 19.86 kohm of res_high_po at code 3, set from the measured gain | 19.84 kohm at tt (code 3), 16.39 kohm at ss_cold (code 1), 24.79 kohm at ff_hot (code 6), at 7.5 uA units | model bench, fresh-clone run of commit f3cdb0b, extracted leaves |
| C | 2 pF, cap_mim_m3_1 | 2.167 pF with wiring at tt, of which 87.8 fF is Magic's metal4-over-metal3 count | model bench, run of 0ed0ad1; extracted integrator of 82bdd06 |
| trim step | 10.1 % of nominal | 13.4 % of the nominal 19.31 kohm, widened so that a code is left to spare at both ends on silicon | trim-range bench, Trim above |
| op-amp A0 from 0.45 V to VDD - 0.25 V | at least 70 dB | 69.9 and 66.5 dB at tt, 72.5 and 69.6 dB at ss_cold (1.37 V), 63.8 and 60.0 dB at ff_hot (1.73 V) | copy of the op-amp bench with those levels, 82bdd06, schematic |
| op-amp GBW | 25 to 40 MHz | 26.5 to 27.1 MHz open loop into 2 pF at tt at 7.5 uA units (34.4 to 35.3 MHz at 10 uA); 27.0, 28.0 and 26.4 MHz with the Sample load | op-amp bench (schematic), Two-range version below; model bench, fresh-clone run of f3cdb0b, extracted |
| op-amp input noise | at most 10 nV/rtHz | 20.5 nV/rtHz at 1 MHz at tt (14.7 at ss_cold, 28.5 at ff_hot) | copy of the op-amp bench, 82bdd06, schematic |
| op-amp quiescent current | at most 300 uA | 204 to 208 uA at tt at 7.5 uA units (271 to 277 uA at 10 uA) | op-amp bench, schematic, Two-range version below; copy of the op-amp bench, 82bdd06 |
| t_no | 5 ns at tt | 5.11 ns at tt in the whole IP's wiring, 5.02, 7.91 and 3.97 ns on the folded driver alone | nonoverlap bench of signoff/bacsint.toml and signoff/csi_nonoverlap.toml, fresh-clone run of f3cdb0b, extracted |
| supply | op-amps 1.2 mA, bias 0.05 mA, drivers and sequencer 0.25 mA, 2 mA in all | 0.909 mA for the whole IP at tt at 7.5 uA units, of which 0.067 mA is the sequencer's | function bench, fresh-clone run of f3cdb0b, extracted leaves and sequencer |
| noise at 105 C | 370 uV (Precharge-stored 210, Sample window 158 uV) | 296, 271 and 325 uV; Precharge-stored 243, 232 and 252 uV and Sample window 169, 140 and 205 uV, both over their shares | noise bench, fresh-clone run of f3cdb0b, extracted |

The op-amp's input noise density is about twice its budget, and the output noise row is still met at every corner.

## Layout

The whole IP is one hard macro of 538.3 um by 380.8 um (0.205 mm2), drawn by layout/bacsint.tcl in Magic from four drawn leaves, and Magic writes its LEF abstract (`make macro` writes build/layout/bacsint.gds and build/layout/bacsint.lef). The four integrators are stacked at a pitch of 87.5 um in one orientation, each above a channel of 14 metal3 tracks, and each folded non-overlap driver sits beside its integrator within the row. The bias mirror lies in a strip between rows 1 and 2, and its four ib wires are of equal length (442.8 um each, three of them folded on metal2 in the gap beside the drivers). The routed sequencer, 38.6 um wide, sits at the foot of a strip at the left edge. Its phases leave by its bottom edge (drivers 0 and 1) and its top edge (drivers 2 and 3) and run up a channel of 16 metal2 columns to the drivers' inputs. vin runs as a 6 um metal4 bus past the four integrators, so that its resistance from the pin differs by 2.18 ohm at most between integrators (2.28 ohm to integrator 0, 0.10 ohm to integrator 3; 4 ohm allowed). vout is a straight metal4 bus, and vref runs on a 3 um metal4 track of its own, which carries no switch current, with no other metal4 within 18 um. vdd and vss form a ring (metal4 at the sides, metal5 at top and bottom) with 14 um metal4 straps to every integrator, which keeps the static drop below 0.32 mV at 1.2 mA by the script's own estimate, and with two 2 um metal4 columns for the drivers, the bias and the sequencer. The script joins pins by straight named wires and is no router. The size, the ib wire lengths, the vin estimate and the drop estimate are those that `make macro` printed on commit f977bf8.

In the LEF each signal pin is a stub of its wire on the boundary, at least its layer's minimum width wide and 1 um deep, and its label in the GDS sits on the same stub. The vdd and vss pins are the ring, the straps and the drivers' columns themselves, with USE POWER and USE GROUND, so that an SoC grid connects where its straps meet them. The narrowest of them is 2 um, against 0.29 um of metal4 for 2 mA at the current density of the kit's technology LEF (6.8 mA/um at 90 C). The rest of the macro is obstruction on every routing layer, li1 to metal5, so that no SoC wire crosses an integrator's capacitors. `python3 -m scripts.macro_lef build/layout/bacsint.lef` prints the pin table below from the LEF and fails on a pin off the edge or under its minimum width, on a power pin that misses the edge or is too narrow, and on a routing layer that the obstruction leaves open (tests/test_macro_lef.py).

![bacsint macro layout](bacsint_layout.png)

| pin | edge | layer | position (um) | width (um) |
|---|---|---|---|---|
| vin | top | metal4 | x 262.2 | 6.0 |
| vref | top | metal4 | x 392.1 | 3.0 |
| vout | top | metal4 | x 363.7 | 0.4 |
| iref | left | metal3 | y 195.5 | 0.4 |
| clk, rst_n, comp_en | left | metal3 | y 46.6, 47.9, 49.3 | 0.4 |
| trim0_0 to trim0_2 | right | metal3 | y 17.8, 18.6, 19.4 | 0.4 |
| trim1_0 to trim1_2 | right | metal3 | y 105.3, 106.1, 106.9 | 0.4 |
| trim2_0 to trim2_2 | right | metal3 | y 208.8, 209.6, 210.4 | 0.4 |
| trim3_0 to trim3_2 | right | metal3 | y 296.3, 297.1, 297.9 | 0.4 |
| vdd (USE POWER) | all four | metal4, metal5 | the outer ring, the drivers' column at x 58.1 to 60.1 and the integrators' strap at x 279.4 to 293.4, each reaching the top and bottom edges | 2.0 to 14.0 |
| vss (USE GROUND) | top, bottom | metal4, metal5 | the inner ring, the drivers' column at x 61.7 to 63.7 and the integrators' strap at x 242.2 to 256.2 reaching the top and bottom edges | 2.0 to 14.0 |

| leaf | script | size (um) | drawing |
|---|---|---|---|
| csi_integrator | layout/csi_integrator.tcl, layout/csi_opamp.tcl | 340.9 x 78.4 | C as two MIM units, Ri's four segments and the five R5 and R6 units interdigitated between end dummies, the switches with SW1 and SW6 beside their half-size dummies; the op-amp's input pair ABBA in two-finger units and its mirror ABBA, each between dummies, and its Miller capacitor as four MIM units |
| csi_bias | layout/csi_bias.tcl | 211.0 x 14.2 | one row ib0 ib1 ib2 ib3 iref iref ib3 ib2 ib1 ib0 of 4 um by 16 um units between end dummies |
| csi_nonoverlap | layout/csi_nonoverlap.tcl | 107.5 x 59.7 | four rows with rails of their own: the delay chains two a row in one orientation, then the kit's nand2_1 and nor2_1 with two output drivers, then the other three drivers; the shared nets rise on metal4 columns |
| csi_sequencer | the stock OpenROAD flow (flow/config.mk) | 38.6 x 119.7 | placed and routed at the slow and fast corners with a 5 % derate; its final netlist, taps, clock buffers and resized cells included, is the gate netlist that every bench simulates |

![csi_integrator layout](csi_integrator_layout.png)
