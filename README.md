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

Every figure below comes from the whole CI run of commit 561d645 in a fresh clone with an empty HOME (`bash .ci/run`, which runs `signoff run` on signoff/bacsint.toml and signoff/csi_integrator.toml). That run took 19 min 42 s on eight cores and ended SIGNOFF PASS for both configurations. Every bench simulates the extracted integrator (Magic, capacitance only) with the bias mirror, the drivers and the sequencer as schematics; signoff's table calls such a row met on the schematic because not every block is drawn. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistance and capacitance) and ff_hot (ff, 1.98 V, 105 C, low resistance and capacitance). Each corner bench runs at the code of its own 27 C trim search, and function keeps code 3 at tt.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim code (offset, inl, function) | | 3 | 1 | 6 |
| function_typical, Read output against VREF + 4 (VREF - Vin) | 10 mV | 1.74 mV | | |
| function_corners, Read output against its least-squares line | 8 mV | 0.17 mV | 1.97 mV | 0.24 mV |
| measured gain and top Read output (function bench) | | 4.003, 1.299 V | 4.016, 1.301 V | 3.846, 1.267 V |
| supply_current | 2 mA | 1.124 mA | | |
| inl, one integrator, 16 levels, 150 ns into Read | 4 mV | 0.18 mV | 2.01 mV | 0.21 mV |
| offset_spread after trim, eight seeds, least to worst | 8 mV (4 mV stretch) | 0.13 to 0.50 mV | 0.05 to 0.42 mV | 0.37 to 0.62 mV |
| the same seeds without compensation | | 5.9 to 16.3 mV | 6.0 to 16.4 mV | 5.5 to 15.7 mV |
| gain spread among the four integrators at 27 C | | 0.24 to 0.89 % | 0.18 to 0.79 % | 0.22 to 0.78 % |
| noise at 105 C, .noise estimate | 600 uV (400 uV stretch) | 296 uV | 271 uV | 324 uV |
| phase_margin, worst of Precharge, Sample and Read | 50 deg | 74.3 deg | 80.7 deg | 66.7 deg |
| phase_margin of the integrator alone, bias from the bench (csi_integrator) | 50 deg | 74.4 deg | 80.9 deg | 66.7 deg |
| nonoverlap, SW5/SW7/SW8 open to SW2/SW3 closed | 2 to 12 ns | 4.72 ns | 6.93 to 6.96 ns | 3.88 ns |
| settling from SW2/SW3 closed to SW1 closed | | 50.1 ns | 49.5 ns | 50.3 ns |
| model_agreement, model against a staircase of one trimmed integrator | 3 mV | 1.61 mV | 0.54 mV | 2.36 mV |
| model gain against transistor gain (model bench) | | 4.010, 4.005 | 3.995, 4.020 | 3.856, 3.847 |

The drawn integrator passes DRC in KLayout's and Magic's decks and matches its schematic in LVS. Every planted fault is caught: a layout slip on SW6's gate fails LVS, a short device in the driver's delay line fails nonoverlap at ff_hot (and lengthens T, the model's SW1 on-time), a bias mirror output drawn ten times too wide fails inl, and a slip in the sequencer's Precharge end fails the logic bench. The sequencer passes its Icarus testbench with no failure and no unknown output. After the stock OpenROAD flow at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate, its worst setup slack is 17.47 ns, its worst hold slack 0.269 ns, and routing and antenna checks find no violation.

At ff_hot the gain trimmed at 27 C falls to 3.85, so the top Read output is 1.267 V, short of the 1.28 V that the output range needs, and the op-amp's open-loop gain falls short of its 70 dB budget. No specification row states either figure, and both stand in signoff/pending. The crossings of the specification's ranges are recorded in doc/crossings.rst, the model's long records (a 256-level transfer and the offset spread over 1000 draws) in doc/model_transfer.txt and doc/model_spread.txt, and the datasheet is doc/datasheet.md.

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
| trimK_0 to trimK_2 | input | static trim code of integrator K (code 3 is nominal, each step 10.1 % of the nominal Ri) |
| vdd, vss | supply | 1.62 to 1.98 V |

## Trim

The three trim pins of an integrator add segments of Ri in binary steps of about 10 % of its nominal 19.86 kohm, and code 3 gives a gain of 4 at tt. Ri rises with the code, so the gain falls with it. A part is trimmed once, at 27 C and 1.8 V. The gain of each integrator is measured from two input levels (20 and 180 mV below VREF), and all four integrators get the one code whose mean gain lies nearest 4, because separate codes could split neighbouring gains by a whole step. The code is then held over supply and temperature. The benches run this search in ngspice (benches/trim.py): offset on each mismatch draw, inl and function on the part without mismatch, and function keeps code 3 at tt.

## Layout

One integrator is drawn by layout/csi_integrator.tcl, which places the op-amp drawn by layout/csi_opamp.tcl, with the kit's device generators in Magic (`make layout` writes build/layout/csi_integrator.gds). The row holds C as two MIM units, Ri's four segments and the five R5/R6 units interdigitated between end dummies, the switches with SW1 and SW6 beside their half-size dummies, and the op-amp. The op-amp's input pair is drawn ABBA in two-finger units and its mirror ABBA, each between dummies, and its Miller capacitor is four MIM units. The cell measures 340.9 um by 78.4 um.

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
| `make layout` | draws the integrator |
| `make -j6 -k crossings` | runs each block's bench once at the three crossings of the specification's ranges, into build/crossings/ |
| `make opamp-gain`, `make trim-range` | the op-amp's open-loop gain over the output range, and the gain at codes 0 and 7, at every corner |
| `make trim-range-silicon` | the gain at codes 0 and 7 at every corner with Magic's metal4-over-metal3 count taken off every MIM unit, as on silicon |
| `make model-transfer model-spread model-offset-plot` | the model's 256-level transfer, its offset spread over 1000 draws, and its residual offset against an injected op-amp offset, into doc/ |
| `make plots RUN="..."` | the datasheet's plots from build/signoff/bacsint, named with the run |

The project needs `signoff`, the sign-off tool installed on the machine, and ngspice, Magic, Yosys and Icarus Verilog. KLayout's Python module draws the layout plot (`$PYTHON_EXE scripts/layout_png.py build/layout/csi_integrator.gds doc/csi_integrator_layout.png`). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN. `make gmid` builds the gm/ID tables that the op-amp was sized from.

The Python packages used are numpy, scipy, matplotlib, pytest and KLayout's module, at the versions pinned in requirements.txt. Every make goal first builds them into a virtual environment, build/venv, from the python3 first on PATH, and puts its bin first on PATH for every recipe and every bench that signoff starts, because Debian's python3 refuses `pip install`. .ci/run installs the Debian packages that a fresh machine lacks (make, git, ngspice, Icarus Verilog, Netgen, python3-venv) and then runs `make check`. `make signoff` gives each configuration its own `signoff run -j`, in eighths of the machine's cores (CORES, from nproc): 4 for signoff/bacsint.toml, 3 for signoff/bacsint_2r.toml, and the last eighth to the other configurations one after another, the macro last. On eight cores no more processes run than there are cores, and on fewer every share is still at least one core.
