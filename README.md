# bacsint

bacsint is a gapless, offset-compensated charge successive integrator for the sensor front end of a SKY130 microcontroller. Four integrators take turns through Sample, Read, Discharge and Precharge every 200 ns, so one is always sampling, and each stores its own op-amp offset in Precharge just before its Sample. The technique is that of "The CSI Chip, a CMOS Charge Successive Integrator with Wide Dynamic Range for the Telescope Array Project" (section III), carried from a 5 V process to 1.8 V devices.

## Status

No circuit is built yet. Every row of the specification, and every block, fault and document not yet built, stands in signoff/pending with its reason. No figure has been measured, so this README has no table of results yet.

## Commands

| command | what it does |
|---|---|
| `make` | will run the whole IP at tt on a default staircase; it exits with an error until the top netlist exists |
| `make check` | runs the tests, then `signoff run signoff/bacsint.toml` |

The project needs `signoff`, the sign-off tool installed on the machine. Its last line is its verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN.

The Python packages used are numpy, scipy and pytest, which .ci/run installs.
