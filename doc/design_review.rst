Design review
=============

Each finding of the review of the architecture is listed with its severity, its fix and the test or run that covers it now. Runs are of the schematic at tt (1.8 V, 27 C) unless a corner is named. Where a finding is not covered yet, the reason is given.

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
     - offset bench, which prints spread_uncomp_mv beside spread_mv for the same seed: 0.06 to 3.92 mV compensated against 2.7 to 24.6 mV uncompensated over eight seeds at three corners; nonoverlap bench, which prints settle_ns, 49.6 to 50.4 ns over the three corners (both from the CI run of commit de000d9, schematic)
   * - R2
     - fatal
     - bench-only fixture of 1 GH and a DC source from out to X sets out in Sample and Read
     - stability and noise benches, which fail when out lies more than 20 mV from its set level; tests/test_measure.py::test_railed_operating_point_fails
   * - R3
     - fatal
     - Ri sized from the measured gain with the 1/wu term (21.64 kohm nominal)
     - function_typical on the function bench, 1.54 mV with a measured gain of 4.003 at tt (CI run of commit de000d9, schematic)
   * - R4
     - serious
     - equal trim steps of 9.5 % of nominal Ri, code 3 nominal, 0.715 to 1.38 of nominal
     - the trim network is in netlist/csi_integrator.spice, and gains of 5.29 at code 0 and 3.01 at code 7 were measured at tt in a scratch deck of the integrator alone with ideal switch drives (schematic), which is not kept in the project. Not yet covered at the corners, because the offset bench still runs at code 3 and the trim search is not built.
   * - R5
     - serious
     - one trim code for all four integrators
     - the offset bench gives all four integrators one code. Not yet covered, because gain_spread_pct needs the trim search, which is not built.
   * - R6
     - serious
     - benches judge armed Reads only, the function bench runs four rotations and two slots, the nonoverlap bench runs 1.0 us after the first ring edge plus 20 ns
     - the function bench fails unless it finds exactly 16 armed Reads spaced 200 ns apart; the nonoverlap bench prints a gap for each of the four integrators (3.87 to 6.99 ns over the three corners, CI run of commit de000d9, schematic)
   * - R7
     - serious
     - A0 of 70 dB from 0.45 V to VDD - 0.25 V; the CI corners pair slow transistors with slow passives
     - partly. The op-amp reached 69.9 dB at 0.45 V and 66.5 dB at 1.55 V in a scratch AC deck of the op-amp at tt (schematic, not kept in the project), short of the budget at both ends. The crossing runs have not been made.
   * - R8
     - serious
     - an integrator is armed at the end of its first Precharge slot, whichever it was, and comp_en is sampled at the ring step
     - logic bench (comp_en low from reset, and changed at ring edges and mid-slot), on the RTL and on the gate netlist read back from the transistor netlist (no failure and no unknown output, CI run of commit de000d9)
   * - R9
     - minor
     - offset budget of 3.5 mV with both signs of Vos
     - offset_spread over eight seeds at each corner, worst 3.92 mV at ff_hot with code 3 held at every corner (CI run of commit de000d9, schematic)
   * - R10
     - minor
     - one offset run timed, no fault aimed at the offset row
     - one offset run (one seed, compensated and uncompensated transients of 1.48 us of the whole IP) took 382 s at tt in the CI run of commit de000d9 and 517 s in `signoff sim signoff/bacsint.toml offset` with eleven ngspice runs sharing eight cores, against the plan's 150 s. The whole signoff run in a fresh clone took 41 min 41 s and 289 core-minutes, against the plan's 150 core-minutes. No fault is aimed at the offset row.
