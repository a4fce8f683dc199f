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

Every figure below comes from a fresh-clone run of commit 4bcd96b with an empty HOME (`bash .ci/run`, which builds everything from source, runs the tests and then `signoff run` on every configuration in signoff/). It took 1047 s in all on eight cores. Every configuration ended SIGNOFF PASS but the unbuilt two-range version (SIGNOFF OPEN, its rows pending): signoff/bacsint.toml in 959 s and signoff/bacsint_macro.toml in 469 s. Every bench of signoff/bacsint.toml simulates the extracted leaves (integrator, bias mirror, non-overlap drivers, Magic, capacitance only) under the schematic top with the wire loads taken from the extracted macro. The function bench co-simulates the sequencer's routed gate netlist in Icarus, and the sequencer bench runs the extracted routed sequencer alone. The macro's own configuration judges the whole extracted IP with its transistor sequencer. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistance and capacitance) and ff_hot (ff, 1.98 V, 105 C, low resistance and capacitance). Each corner bench runs at the code of its own 27 C trim search, and function keeps code 3 at tt.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim code (offset, inl, function) | | 3 | 1 | 6 |
| function_typical, Read output against VREF + 4 (VREF - Vin), sequencer co-simulated | 10 mV | 1.43 mV | | |
| function_typical of the whole extracted macro, transistor sequencer (bacsint_macro) | 10 mV | 2.73 mV | | |
| function_corners, Read output against its least-squares line | 8 mV | 0.39 mV | 2.13 mV | 0.30 mV |
| measured gain and top Read output (function bench) | | 4.003, 1.300 V | 4.263, 1.352 V | 3.660, 1.231 V |
| unknown sequencer outputs after reset (function bench) | 0 | 0 | 0 | 0 |
| supply_current: co-simulated run plus the extracted sequencer alone | 2 mA | 1.186 mA (1.117 + 0.069) | | |
| supply current of the whole extracted macro (bacsint_macro) | | 1.190 mA | | |
| inl, one integrator, 16 levels, 150 ns into Read | 4 mV | 0.24 mV | 2.03 mV | 0.32 mV |
| offset_spread after trim, eight seeds, least to worst | 8 mV (4 mV stretch) | 0.20 to 0.56 mV | 0.16 to 0.85 mV | 0.29 to 1.01 mV |
| the same seeds without compensation | | 4.4 to 16.9 mV | 4.6 to 17.8 mV | 4.2 to 15.7 mV |
| noise at 105 C, .noise estimate | 600 uV (400 uV stretch) | 296 uV | 271 uV | 324 uV |
| phase_margin, worst of Precharge, Sample and Read | 50 deg | 74.3 deg | 80.7 deg | 66.7 deg |
| phase_margin, op-amp biased from the extracted mirror (csi_bias) | 50 deg | 74.3 deg | 80.7 deg | 66.7 deg |
| phase_margin of the integrator alone, bias from the bench (csi_integrator) | 50 deg | 74.4 deg | 81.0 deg | 66.7 deg |
| nonoverlap in the whole IP's wiring | 2 to 12 ns | 5.22 ns | 8.16 ns | 4.06 ns |
| nonoverlap of the drawn driver alone (csi_nonoverlap) | 2 to 12 ns | 5.16 ns | 8.27 ns | 4.02 ns |
| model_agreement, model against a staircase of one trimmed integrator | 3 mV | 2.51 mV | 2.38 mV | 2.49 mV |
| sequencer_edges, phase edges of the extracted sequencer on another clock edge than the RTL gives | 0 | 0 | 0 | 0 |
| sequencer_skew, worst spread of the phase edges of one clock edge | 2 ns | 0.79 ns | 1.52 ns | 0.72 ns |

One function run at ss_cold takes 136 s with the sequencer co-simulated, against 1357 s for the same deck with the extracted transistor sequencer (`signoff sim signoff/bacsint.toml function --corner ss_cold` on commit 1e836f9, run beside other simulations on the same machine). At tt the function bench also runs the extracted sequencer alone over two rotations for its supply current, and takes 478 s. `make -j2 function-compare` runs the function deck at tt with both sequencers. On commit 4bcd96b the co-simulated Reads lie 0 to 2.21 mV above the transistor ones, rising with the level, because the extracted sequencer's phases are a little shorter (doc/failures.rst, and the datasheet for every Read).

The macro, each drawn leaf and the routed sequencer pass DRC in KLayout's and Magic's decks and match their schematics in LVS (2140 devices and 21 ports for the macro), and the macro's LEF is true of its layout. Every planted fault is caught: a layout slip on SW6's gate fails LVS, a delay chain of the driver drawn four times too long fails nonoverlap at every corner, a bias mirror output drawn ten times too wide fails inl, and a slip in the sequencer's Precharge end fails the logic bench. The sequencer passes its Icarus testbench with no failure and no unknown output on the RTL and on the flow's final routed netlist. After the stock OpenROAD flow at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate, its worst setup slack is 18.02 ns, its worst hold slack 0.273 ns, and routing and antenna checks find no violation.

At 105 C the gain trimmed at 27 C falls by about 6 %, so the top Read output is 1.231 V at ff_hot, short of the 1.28 V that the output range needs, and the op-amp's open-loop gain falls short of its 70 dB budget. No specification row states either figure, and both stand in signoff/pending. The two-range version (signoff/bacsint_2r.toml) is not built, and its rows stand in signoff/pending. So do three items of the macro as an SoC takes it: a LEF whose pins all lie on the edge with the ring as its power pins and every routing layer obstructed, the compact floorplan of at most 0.22 mm2, and vin's resistance matched within 4 ohm between integrators. The crossings of the specification's ranges are recorded in doc/crossings.rst (a run of the earlier commit f94713b, before the leaves were drawn), the model's long records in doc/model_transfer.txt and doc/model_spread.txt, and the datasheet is doc/datasheet.md.

## Ports

| port | direction | function |
|---|---|---|
| vin | input | sensor voltage, 0 to 200 mV below vref, from a source of 100 ohm |
| vref | input | 0.5 V reference from the bench |
| vout | output | Read output bus, 0.5 to 1.3 V into the 2 pF ADC sampling capacitor |
| iref | input | 10 uA bias current, sunk by csi_bias |
| clk | input | 40 MHz clock; each phase slot is eight cycles |
| rst_n | input | asynchronous reset, active low; every integrator discharges while it is low |
| comp_en | input | offset compensation enable, sampled at each ring step |
| trimK_0 to trimK_2 | input | static trim code of integrator K (code 3 is nominal, each step 13 % of the nominal Ri) |
| vdd, vss | supply | 1.62 to 1.98 V |

## Trim

The three trim pins of an integrator add segments of Ri in binary steps of 13 % of its nominal 19.86 kohm, and code 3 gives a gain of 4 at tt. Ri rises with the code, so the gain falls with it. A part is trimmed once, at 27 C and 1.8 V. The gain of each integrator is measured from two input levels (20 and 180 mV below VREF), and all four integrators get the one code whose mean gain lies nearest 4, because separate codes could split neighbouring gains by a whole step. The code is then held over supply and temperature. The benches run this search in ngspice (benches/trim.py): offset on each mismatch draw, inl and function on the part without mismatch, and function keeps code 3 at tt.

## Layout

The whole IP is one hard macro of 826.1 um by 585.2 um, drawn by layout/bacsint.tcl in Magic, which also writes its LEF abstract (`make macro` writes build/layout/bacsint.gds and build/layout/bacsint.lef, never committed). The four integrators are stacked in one orientation, each with its non-overlap driver beside its switch row, the bias mirror sits at the middle of the stack with four ib wires of equal length, and the sequencer's routed block sits at the foot. vin and vout are straight metal4 buses, vref runs on a 3 um metal4 track of its own that carries no switch current, and vdd and vss form a ring with 14 um straps. Every port is a pin on the cell's edge. The sizes below are those that `make macro` and the leaf scripts gave in the fresh-clone run of commit 51991cf.

![bacsint macro layout](doc/bacsint_layout.png)

| pin | edge | layer | position (um) |
|---|---|---|---|
| vin, vout, vref | top | metal4 | x 549.0, 650.5, 678.9 |
| iref | left | metal3 | y 318.3 |
| clk, rst_n, comp_en | bottom | metal2 | x 59.0, 59.9, 60.8 |
| trimK_0 to trimK_2 | left | metal3 | y 134.1 + 122 K, in steps of 0.8 |
| vdd | left | metal4 (metal5 in the LEF) | y 295.0 |
| vss | bottom | metal4 (metal5 in the LEF) | x 30.0 |

| leaf | drawn by | size (um) |
|---|---|---|
| csi_integrator | layout/csi_integrator.tcl with layout/csi_opamp.tcl: C as two MIM units, Ri's four segments and the five R5 and R6 units interdigitated between end dummies, the switches with SW1 and SW6 beside their half-size dummies, the op-amp's input pair and mirror ABBA between dummies | 340.9 x 73.7 |
| csi_bias | layout/csi_bias.tcl: one common-centroid row ib0 ib1 ib2 ib3 iref iref ib3 ib2 ib1 ib0 between end dummies | 211.0 x 14.2 |
| csi_nonoverlap | layout/csi_nonoverlap.tcl: four delay chains side by side, the kit's nand2_1 and nor2_1, the output drivers | 409.8 x 22.0 |
| csi_sequencer | the stock OpenROAD flow (flow/config.mk); its final routed netlist, converted with the kit's port lists, is the gate netlist that every bench simulates | |

![csi_integrator layout](doc/csi_integrator_layout.png)

## Layout of the sources

| path | content |
|---|---|
| netlist/ | hand-written SPICE subcircuits, one block a file, and the top netlist bacsint.spice |
| layout/ | the Magic scripts that draw csi_integrator and its op-amp |
| rtl/, tb/ | the sequencer in SystemVerilog and its self-checking Icarus testbench |
| scripts/ | synthesis of the sequencer, its conversion to a SPICE subcircuit, and the layout plot |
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
| `make check` | builds everything, runs the tests, then `signoff run` on every configuration in signoff/ side by side, each with its log in build/signoff-logs/, and prints the end of each log |
| `make layout`, `make macro` | draws the leaves, and the whole macro with its LEF |
| `make wire-loads` | writes benches/bacsint_wires.spice, the top level's wire loads that signoff/bacsint.toml's benches add to the schematic top, from the extracted macro less its extracted leaves |
| `make -j6 -k crossings` | runs each block's bench once at the three crossings of the specification's ranges, into build/crossings/ |
| `make opamp-gain`, `make trim-range` | the op-amp's open-loop gain over the output range, and the gain at codes 0 and 7, at every corner |
| `make trim-range-silicon` | the gain at codes 0 and 7 at every corner with Magic's metal4-over-metal3 count taken off every MIM unit, as on silicon |
| `make model-transfer model-spread model-offset-plot` | the model's 256-level transfer, its offset spread over 1000 draws, and its residual offset against an injected op-amp offset, into doc/ |
| `make plots RUN="..."` | the datasheet's plots from build/signoff/bacsint, named with the run |
| `make -j2 function-compare` | the function deck at tt with the sequencer co-simulated and with its extracted transistors, and the difference of every Read, into build/function-compare/ |

The project needs `signoff`, the sign-off tool installed on the machine, and ngspice with its d_cosim bridge to Icarus (ivlng), Magic, Yosys and Icarus Verilog. KLayout's Python module draws the layout plot (`$PYTHON_EXE scripts/layout_png.py build/layout/bacsint.gds doc/bacsint_layout.png 900 660`). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN. `make gmid` builds the gm/ID tables that the op-amp was sized from.

The Python packages used are numpy, scipy, matplotlib, pytest and KLayout's module, at the versions pinned in requirements.txt. Every make goal first builds them into a virtual environment, build/venv, from the python3 first on PATH, and puts its bin first on PATH for every recipe and every bench that signoff starts, because Debian's python3 refuses `pip install`. .ci/run installs the Debian packages that a fresh machine lacks (make, git, ngspice, Icarus Verilog, Netgen, python3-venv) and then runs `make check`. `make signoff` gives each configuration its own `signoff run -j`, in eighths of the machine's cores (CORES, from nproc). signoff/bacsint_macro.toml starts first on one eighth, because its function run on the whole extracted macro with the transistor sequencer is the longest. signoff/bacsint.toml takes six eighths, and the last eighth serves the other configurations one after another. On eight cores no more processes run than there are cores, and on fewer every share is still at least one core.
