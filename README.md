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

The blocks and benches are built and are being brought into the sign-off configuration. No whole sign-off run has been recorded yet, so this section has no table.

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
| trimK_0 to trimK_2 | input | static trim code of integrator K (code 3 is nominal, each step 9.5 % of Ri) |
| vdd, vss | supply | 1.62 to 1.98 V |

## Layout of the sources

| path | content |
|---|---|
| netlist/ | hand-written SPICE subcircuits, one block a file, and the top netlist bacsint.spice |
| rtl/, tb/ | the sequencer in SystemVerilog and its self-checking Icarus testbench |
| scripts/ | synthesis of the sequencer with Yosys and its conversion to a SPICE subcircuit |
| benches/ | ngspice decks and the Python scripts that run or read them |
| measure/ | measurement code used by the benches |
| model/ | gm/ID tables and the gain equations |
| signoff/ | the sign-off configuration, its locked limits and the pending list |

## Commands

| command | what it does |
|---|---|
| `make` | builds the sequencer netlist, runs the whole IP at tt on the default 16-level staircase, and prints each Read output against VREF + 4 (VREF - Vin) |
| `make check` | builds everything, runs the tests, then `signoff run signoff/bacsint.toml` |

The project needs `signoff`, the sign-off tool installed on the machine, and ngspice, Yosys and Icarus Verilog. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN. `make gmid` builds the gm/ID tables that the op-amp was sized from.

The Python packages used are numpy, scipy and pytest, which .ci/run installs.
