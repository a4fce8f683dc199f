# bacsint

bacsint is a gapless, offset-compensated charge successive integrator for the sensor front end of a SKY130 microcontroller. An input voltage across a resistor is integrated for 200 ns and held for the on-chip ADC. Four integrators take turns through Sample, Read, Discharge and Precharge, so one is always sampling, and each stores its own op-amp offset in Precharge just before its Sample. The technique is that of "The CSI Chip, a CMOS Charge Successive Integrator with Wide Dynamic Range for the Telescope Array Project" (section III), carried from a 5 V process to 1.8 V devices.

```
  vin  ----+--> csi_integrator 0 --+
  vref ----+--> csi_integrator 1 --+--> vout (SW4 of each) --> ADC, 2 pF
           +--> csi_integrator 2 --+
           +--> csi_integrator 3 --+
                  ^ switch drives          ^ ib0..ib3
           csi_nonoverlap x4          csi_bias <-- iref
                  ^ ph_s ph_r ph_d ph_p [3:0]
  clk, rst_n, comp_en --> csi_sequencer (sky130_fd_sc_hd)
  trim0..trim3 [2:0] ---> Ri trim of each integrator
```

The Read output is Vout - VREF = G (VREF - Vin), with G = 4 at trim code 3 for an input from 0 to 200 mV below VREF = 0.5 V. With comp_en high the op-amp offset is cancelled by the Precharge phase; with comp_en low the Precharge slot becomes a second Discharge and the offset reaches the output five times.

## Results

Every figure below comes from a fresh-clone run of commit f3cdb0b with an empty HOME (`bash .ci/run`, which builds everything from source, runs the tests and then `signoff run` on every configuration in signoff/), and the fresh-clone run of commit e087b21, which differs from it only in the shares of the cores, gave the same figure in every run folder (values.csv compared). The run of e087b21 took 1329 s (22 min 9 s) in all on eight cores. signoff/bacsint.toml ended SIGNOFF PASS with 16 of 16 rows and 3 of 3 planted faults in 1148 s, signoff/bacsint_macro.toml SIGNOFF PASS in 446 s, and the three drawn leaves SIGNOFF PASS. signoff/bacsint_2r.toml ended SIGNOFF OPEN in 942 s, with 15 of its 16 rows and 2 of 2 planted faults met, its misses on the pending list (below). Both tops run the op-amps on 7.5 uA units. Every bench of signoff/bacsint.toml simulates the extracted leaves (integrator, bias mirror, non-overlap drivers, Magic, capacitance only) under the schematic top with the wire loads taken from the extracted macro. The function bench co-simulates the sequencer's routed gate netlist in Icarus, and the sequencer bench runs the extracted routed sequencer alone. The macro's own configuration judges the whole extracted IP with its transistor sequencer. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistance and capacitance) and ff_hot (ff, 1.98 V, 105 C, low resistance and capacitance). Each corner bench runs at the code of its own 27 C trim search, and function keeps code 3 at tt.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim code (offset, inl, function) | | 3 | 1 | 6 |
| function_typical, Read output against VREF + 4 (VREF - Vin), sequencer co-simulated | 10 mV | 1.92 mV | | |
| function_typical of the whole extracted macro, transistor sequencer (bacsint_macro) | 10 mV | 3.10 mV | | |
| function_corners, Read output against its least-squares line | 8 mV | 0.80 mV | 3.44 mV | 1.63 mV |
| measured gain and top Read output (function bench) | | 3.998, 1.298 V | 4.271, 1.352 V | 3.644, 1.226 V |
| error at the ADC's instant after the largest rising move, against the Read at 195 ns (function bench) | 0.5 mV (budget) | 0.03 mV after 0.80 V | 0.40 mV after 0.85 V | 0.01 mV after 0.73 V |
| unknown sequencer outputs after reset (function bench) | 0 | 0 | 0 | 0 |
| supply_current: co-simulated run plus the extracted sequencer alone | 2 mA | 0.909 mA (0.842 + 0.067) | | |
| supply current of the whole extracted macro (bacsint_macro) | | 0.914 mA | | |
| inl, one integrator, 16 levels, 150 ns into Read | 4 mV | 0.22 mV | 2.32 mV | 0.33 mV |
| offset_spread after trim, eight seeds, least to worst | 8 mV (4 mV stretch) | 0.28 to 0.62 mV | 0.18 to 0.90 mV | 0.32 to 1.21 mV |
| the same seeds without compensation | | 4.9 to 17.5 mV | 5.1 to 18.5 mV | 4.6 to 16.1 mV |
| noise at 105 C, .noise estimate | 600 uV (400 uV stretch) | 296 uV | 271 uV | 325 uV |
| phase_margin, worst of Precharge, Sample and Read | 50 deg | 70.2 deg | 75.9 deg | 63.6 deg |
| phase_margin, op-amp biased from the extracted mirror (csi_bias) | 50 deg | 70.2 deg | 75.9 deg | 63.6 deg |
| phase_margin of the integrator alone, bias from the bench (csi_integrator) | 50 deg | 70.3 deg | 76.2 deg | 63.6 deg |
| nonoverlap in the whole IP's wiring | 2 to 12 ns | 5.11 ns | 7.87 ns | 3.99 ns |
| nonoverlap of the drawn driver alone (csi_nonoverlap) | 2 to 12 ns | 5.02 ns | 7.91 ns | 3.97 ns |
| model_agreement, model against a staircase of one trimmed integrator | 3 mV | 1.97 mV | 2.07 mV | 1.10 mV |
| sequencer_edges, phase edges of the extracted sequencer on another clock edge than the RTL gives | 0 | 0 | 0 | 0 |
| sequencer_skew, worst spread of the phase edges of one clock edge | 2 ns | 0.41 ns | 0.83 ns | 0.34 ns |

The function staircase steps from the bottom of the range to the top and back before it climbs, so one Read follows a full-scale move each way. The function bench prints the error of the Read after each largest move at the ADC's instant, 150 ns into Read, against the same Read at 195 ns, shortly before SW4 opens. At tt the function bench also runs the extracted sequencer alone over one rotation for its supply current. `make -j2 function-compare` runs the function deck at tt with both sequencers. On commit 4bcd96b the co-simulated Reads lay 0 to 2.21 mV above the transistor ones, rising with the level, because the extracted sequencer's phases are a little shorter (doc/failures.rst, and the datasheet for every Read). That comparison was not run again at 7.5 uA units.

The macro, each drawn leaf and the routed sequencer pass DRC in KLayout's and Magic's decks and match their schematics in LVS, and the macro's LEF is true of its layout. Every planted fault is caught: a layout slip on SW6's gate fails LVS, a delay chain of the driver drawn four times too long fails nonoverlap at every corner, a bias mirror output drawn ten times too wide fails inl, and a slip in the sequencer's Precharge end fails the logic bench. The sequencer passes its Icarus testbench with no failure and no unknown output on the RTL and on the flow's final routed netlist. After the stock OpenROAD flow at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate, its worst setup slack is 18.04 ns, its worst hold slack 0.276 ns, and routing and antenna checks find no violation.

`make check` ends with the simulation time of each bench and corner, planted faults included, read from the run folders (scripts/simulation_time.py). In the run of e087b21 the runs summed to 7,125 s against the 10,000 s aimed at (7,534 s in that of f3cdb0b, and 12,825 s in that of commit 09607c4, which ran eleven processes on eight cores and the bacsint sequencer bench at `trtol=1`). The largest parts were the bacsint_2r sequencer bench (1,697 s, which keeps `trtol=1`), the offset bench (1,500 s for 24 runs) and the two-range function bench (1,261 s over three corners).

At 105 C the gain trimmed at 27 C falls by about 6 %, so the top Read output is 1.226 V at ff_hot, short of the 1.28 V that the output range needs, and the op-amp's open-loop gain falls short of its 70 dB budget. No specification row states either figure, and both stand in signoff/pending. The crossings of the specification's ranges are recorded in doc/crossings.rst (a run of the earlier commit f94713b, before the leaves were drawn and at 10 uA units), the model's long records in doc/model_transfer.txt and doc/model_spread.txt, the gain against the op-amp's bias in doc/gain_bias.txt, and the datasheet is doc/datasheet.md.

## Two-range version

bacsint_2r (netlist/bacsint_2r.spice, signoff/bacsint_2r.toml) adds a fine bank of four integrators on vin_f, the same input amplified 16 times off the IP, a clocked range comparator (netlist/csi_comparator.spice) on the fine Read bus against vth = 1.25 V, a break-before-make output mux (netlist/csi_outmux.spice) and a range block in the sequencer (rtl/csi_sequencer_2r.sv), as in section II of the reference paper. The mux opens at count 0 of every Read slot, the comparator is strobed at count 1, and rng and the mux take the decision at count 2. The two bank mirrors share iref, 15 uA, so each op-amp runs on 7.5 uA units, as in bacsint. It is a schematic top on the drawn and extracted leaves of bacsint, with estimated wire loads, and is not drawn yet. The figures below come from the same fresh-clone run of commit f3cdb0b, with the leaves extracted, the routed sequencer co-simulated and the comparator as a schematic. Its phase margin and noise are those of bacsint's rows, which run the same decks at the same bias.

| row (bacsint_2r) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, Read output against VREF + 4 (VREF - the input of its range) | 10 mV | 2.32 mV | | |
| function_corners, Read output against the line of its range | 8 mV | 0.76 mV | 3.57 mV | 1.92 mV |
| gain of the coarse and fine lines (function bench) | | 3.995, 3.995 | 4.291, 4.279 | 3.668, 3.649 |
| supply_current, both banks: co-simulated run plus the routed sequencer alone | 2 mA | 1.736 mA (1.686 + 0.050) | | |
| range_errors beyond the comparator's 20 mV budget | 0 | 0 | 0 | 0 |
| recovery, first fine Read after an own coarse-range Sample | 4 mV | 0.64 mV | 1.34 mV | 1.92 mV |
| range_change, Read after each worst change of range | 4 mV | 0.64 mV | 1.64 mV | 1.92 mV |
| error at the ADC's instant after the coarse range's full-scale rise, against the Read at 195 ns | 0.5 mV (budget) | 0.91 mV, not met | 5.77 mV, not met | 1.09 mV, not met |
| model_agreement, the model's Read of the range that it selects | 3 mV | 3.12 mV, not met | 3.48 mV, not met | 3.34 mV, not met |
| comparator_offset, eight seeds | 20 mV | -2.66 to 5.66 mV | | |
| comparator_decision at 1 mV overdrive | 10 ns | 3.05 ns | 3.60 ns | 2.65 ns |
| sequencer_2r_edges, phase and range edges of the routed sequencer as transistors on another clock edge | 0 | 0 | 0 | 0 |
| sequencer_2r_skew | 2 ns | 0.19 ns | 0.35 ns | 0.13 ns |

The range logic's self-checking testbench passes on the RTL and on the routed gate netlist, and the routed block has no violation and positive slack at slow and fast (logic_2r and flow_2r rows: setup slack 11.88 ns, hold slack 0.251 ns). The mux closes at count 2, so a full-scale coarse Read has about 95 ns to settle, and the op-amp slews the 2 pF from the last coarse Read and overshoots before it settles (doc/failures.rst). That Read misses the 0.5 mV budget at the ADC's instant, and it is also the model's worst Read at tt, because no model of the window gives a Read that is still settling. Both stand in signoff/pending.

## Ports

| port | direction | function |
|---|---|---|
| vin | input | sensor voltage, 0 to 200 mV below vref, from a source of 100 ohm |
| vref | input | 0.5 V reference from the bench |
| vout | output | Read output bus, 0.5 to 1.3 V into the 2 pF ADC sampling capacitor |
| iref | input | 7.5 uA bias current, sunk by csi_bias (one 7.5 uA unit for each op-amp) |
| clk | input | 40 MHz clock; each phase slot is eight cycles |
| rst_n | input | asynchronous reset, active low; every integrator discharges while it is low |
| comp_en | input | offset compensation enable, sampled at each ring step |
| trimK_0 to trimK_2 | input | static trim code of integrator K (code 3 is nominal, each step 13 % of the nominal Ri) |
| vdd, vss | supply | 1.62 to 1.98 V |

## Trim

The three trim pins of an integrator add segments of Ri in binary steps of 13.4 % of its nominal 19.31 kohm, and code 3 gives a gain of 4 at tt with the op-amps on 7.5 uA units. Ri rises with the code, so the gain falls with it. A part is trimmed once, at 27 C and 1.8 V. The gain of each integrator is measured from two input levels (20 and 180 mV below VREF), and all four integrators get the one code whose mean gain lies nearest 4, because separate codes could split neighbouring gains by a whole step. The code is then held over supply and temperature. The benches run this search in ngspice (benches/trim.py): offset on each mismatch draw, inl and function on the part without mismatch, and function keeps code 3 at tt.

## Layout

The whole IP is one hard macro of 538.3 um by 380.8 um (0.205 mm2), drawn by layout/bacsint.tcl in Magic, which also writes its LEF abstract (`make macro` writes build/layout/bacsint.gds and build/layout/bacsint.lef, never committed). The four integrators are stacked in one orientation, each above its channel of tracks and with its folded non-overlap driver beside it. The bias mirror lies in a strip at the middle of the stack with four ib wires of equal length, and the sequencer's routed block sits at the foot of a narrow strip at the left edge. vin is a 6 um metal4 bus whose resistance from the pin differs by 2.18 ohm at most between the integrators, vout is a straight metal4 bus, vref runs on a 3 um metal4 track of its own that carries no switch current, and vdd and vss form a ring with 14 um straps. In the LEF every signal pin is a 1 um stub on the edge, vdd and vss are the ring and its straps (USE POWER, USE GROUND), and the rest is obstruction on every routing layer. The table below is printed from the LEF by `python3 -m scripts.macro_lef build/layout/bacsint.lef`, on commit f977bf8.

![bacsint macro layout](doc/bacsint_layout.png)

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

| leaf | drawn by | size (um) |
|---|---|---|
| csi_integrator | layout/csi_integrator.tcl with layout/csi_opamp.tcl: C as two MIM units, Ri's four segments and the five R5 and R6 units interdigitated between end dummies, the switches with SW1 and SW6 beside their half-size dummies, the op-amp's input pair and mirror ABBA between dummies | 340.9 x 73.7 |
| csi_bias | layout/csi_bias.tcl: one common-centroid row ib0 ib1 ib2 ib3 iref iref ib3 ib2 ib1 ib0 between end dummies | 211.0 x 14.2 |
| csi_nonoverlap | layout/csi_nonoverlap.tcl: four rows, the delay chains two a row, then the kit's nand2_1 and nor2_1 and the output drivers | 107.5 x 59.7 |
| csi_sequencer | the stock OpenROAD flow (flow/config.mk); its final routed netlist, converted with the kit's port lists, is the gate netlist that every bench simulates | 38.6 x 119.7 |

![csi_integrator layout](doc/csi_integrator_layout.png)

## Layout of the sources

| path | content |
|---|---|
| netlist/ | hand-written SPICE subcircuits, one block a file, and the top netlist bacsint.spice |
| layout/ | the Magic scripts that draw csi_integrator and its op-amp |
| rtl/, tb/ | the sequencer in SystemVerilog and its self-checking Icarus testbench |
| scripts/ | synthesis of the sequencer, its conversion to a SPICE subcircuit, the macro's LEF check and vin estimate, and the layout plot |
| benches/ | ngspice decks and the Python scripts that run or read them |
| measure/ | measurement code used by the benches |
| model/ | gm/ID tables, the Python model of the integrator and its long records |
| signoff/ | the sign-off configurations, their locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, kept outside signoff/ because CI runs every configuration there |
| tests/ | tests of the measurement code and bench scripts, their cases, and the planted faults |

## Commands

| command | what it does |
|---|---|
| `make` | builds the sequencer netlist and the layout, runs the whole IP at tt on the default 16-level staircase, and prints each Read output against VREF + 4 (VREF - Vin) |
| `make check` | builds everything, runs the tests, then `signoff run` on every configuration in signoff/ side by side, each with its log in build/signoff-logs/, prints the end of each log and ends with the simulation time of each bench and corner, planted faults included, read from the run folders |
| `make layout`, `make macro` | draws the leaves, and the whole macro with its LEF |
| `make wire-loads` | writes benches/bacsint_wires.spice, the top level's wire loads that signoff/bacsint.toml's benches add to the schematic top, from the extracted macro less its extracted leaves |
| `make -j6 -k crossings` | runs each block's bench once at the three crossings of the specification's ranges, into build/crossings/ |
| `make opamp-gain`, `make trim-range` | the op-amp's open-loop gain over the output range, and the gain at codes 0 and 7, at every corner |
| `make trim-range-silicon` | the gain at codes 0 and 7 at every corner with Magic's metal4-over-metal3 count taken off every MIM unit, as on silicon |
| `make model-transfer model-spread model-offset-plot` | the model's 256-level transfer, its offset spread over 1000 draws, and its residual offset against an injected op-amp offset, into doc/ |
| `make plots RUN="..."` | the datasheet's plots from build/signoff/bacsint, named with the run |
| `make function-compare-2r` | the same for bacsint_2r, into build/function-compare-2r/ |
| `make opamp-gain-2r` | the op-amp's gain, GBW, current and slew on the 7.5 uA units of bacsint_2r, at every corner |
| `make gain-bias` | the gain at code 3 of the four extracted integrators against the op-amp's unit current (5 to 20 uA) at tt and -40, 27 and 105 C, with the fit G = G_inf (1 - a / I), into doc/gain_bias.txt and doc/gain_bias.png |
| `make -j2 function-compare` | the function deck at tt with the sequencer co-simulated and with its extracted transistors, and the difference of every Read, into build/function-compare/ |

The project needs `signoff`, the sign-off tool installed on the machine, and ngspice with its d_cosim bridge to Icarus (ivlng), Magic, Yosys and Icarus Verilog. KLayout's Python module draws the layout plot (`$PYTHON_EXE scripts/layout_png.py build/layout/bacsint.gds doc/bacsint_layout.png 900 660`). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN. `make gmid` builds the gm/ID tables that the op-amp was sized from.

The Python packages used are numpy, scipy, matplotlib, pytest and KLayout's module, at the versions pinned in requirements.txt. Every make goal first builds them into a virtual environment, build/venv, from the python3 first on PATH, and puts its bin first on PATH for every recipe and every bench that signoff starts, because Debian's python3 refuses `pip install`. .ci/run installs the Debian packages that a fresh machine lacks (make, git, ngspice, Icarus Verilog, Netgen, python3-venv) and then runs `make check`. `make signoff` gives each configuration its own `signoff run -j`, in eighths of the machine's cores (CORES, from nproc). signoff/bacsint_macro.toml starts first on one eighth, because its function run on the whole extracted macro with the transistor sequencer is the longest. signoff/bacsint.toml takes three eighths, signoff/bacsint_2r.toml four, because its three transistor sequencer runs start last, and one more eighth serves the other configurations one after another for their first three minutes. Five and four eighths ran eleven processes on eight cores, and the offset runs then took about twice their time alone, which lengthened the run folders' simulation time without shortening the CI. On fewer cores every share is still at least one core.
