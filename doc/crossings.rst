Crossings
=========

The CI corners pair slow transistors with slow passives and a low supply with cold, so three crossings of the specification's ranges are run once outside CI: ss at -40 C and 1.62 V with low passives (ss_cold_low_passives), ff at 105 C and 1.62 V with typical passives (ff_hot_low_supply), and ff at -40 C and 1.98 V with high passives (ff_cold_high_passives). `make -j6 -k crossings` runs each block's bench once at each crossing from crossings/crossings.toml, a configuration kept outside signoff/ because CI runs every configuration there. Every bench simulates the extracted integrator, except the op-amp bench, which simulates the op-amp's schematic. Each bench that judges the output runs at the code of its own 27 C trim step, the offset bench runs its eight seeds, and the noise bench runs at the crossing's own temperature.

The figures below come from the run of commit f94713b, labelled by reading each bench's record in build/crossings/.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18 20

   * - figure (limit)
     - bench
     - ss_cold_low_passives
     - ff_hot_low_supply
     - ff_cold_high_passives
   * - trim code, 27 C search
     - offset, inl
     - 6
     - 3
     - 1
   * - mean gain at that code, 27 C and 1.8 V
     - offset
     - 4.07 to 4.08
     - 3.99 to 4.00
     - 3.90 to 3.91
   * - offset spread, eight seeds (8 mV)
     - offset
     - 0.12 to 0.64 mV
     - 0.46 to 1.18 mV
     - 0.13 to 0.79 mV
   * - uncompensated spread, same seeds
     - offset
     - 6.3 to 17.1 mV
     - 5.1 to 15.1 mV
     - 6.1 to 16.7 mV
   * - gain spread, eight seeds
     - offset
     - 0.24 to 0.74 %
     - 0.25 to 0.87 %
     - 0.21 to 0.73 %
   * - INL, 16 levels (4 mV)
     - inl
     - 1.12 mV
     - 0.51 mV
     - 0.15 mV
   * - gain at the corner
     - inl
     - 4.191
     - 3.674
     - 4.153
   * - top Read output (1.28 V)
     - inl
     - 1.336 V
     - 1.234 V
     - 1.329 V
   * - whole IP: fit error, 16 Reads (8 mV)
     - function
     - 1.08 mV
     - 0.44 mV
     - 0.17 mV
   * - whole IP: gain and top Read output
     - function
     - 4.186, 1.335 V
     - 3.672, 1.233 V
     - 4.150, 1.328 V
   * - supply current
     - function
     - 1.091 mA
     - 1.130 mA
     - 1.133 mA
   * - noise, .noise estimate (600 uV)
     - noise
     - 266 uV
     - 291 uV
     - 239 uV
   * - phase margin, worst of seven cases (50 deg)
     - stability
     - 64.9 deg
     - 72.6 deg
     - 84.7 deg
   * - non-overlap (2 to 12 ns)
     - nonoverlap
     - 6.93 to 6.96 ns
     - 5.34 to 5.35 ns
     - 3.05 ns
   * - op-amp A0, out 0.45 to 1.3 V
     - opamp
     - 72.0 to 74.8 dB
     - 59.7 to 63.5 dB
     - 72.3 to 75.3 dB
   * - op-amp A0 at out 1.45 V
     - opamp
     - 61.2 dB
     - 44.8 dB
     - 74.3 dB
   * - gain at codes 0 and 7, 27 C and 1.8 V
     - trim_range
     - 6.87, 3.82
     - 5.43, 2.94
     - 4.38, 2.34

Every row that CI judges holds at the three crossings. Two figures fall short of a need that no row states, and both stand in signoff/pending. At ff_hot_low_supply the gain trimmed to 3.99 at 27 C falls to 3.67 at 105 C, so the top Read output reaches 1.233 V, not the 1.28 V of the output range (top_read_output_hot). The op-amp's A0 at that crossing is 59.7 to 63.5 dB from 0.45 to 1.3 V and falls to 44.8 dB at 1.45 V, where the output stage leaves saturation at 1.62 V and 105 C (opamp_gain_budget), yet the INL there is 0.51 mV. The trim search picks codes 6 and 1 at the two crossings with extreme passives, so one code is left to spare at each end of the range.
