# Porting record

bacsint keeps the offset-compensated charge integrator of "The CSI Chip, a CMOS Charge Successive Integrator with Wide Dynamic Range for the Telescope Array Project" (section III): four integrators rotating through Sample, Read, Discharge and Precharge, the nine switches SW1 to SW9 with half-size dummies on SW1 and SW6, and the Precharge phase that stores the op-amp offset amplified by 1 + R6/R5 on C before C is reversed into the feedback path. The original was built in a 5 V CMOS process. bacsint runs from SKY130 1.8 V devices, so the swing, the gain, the passives, the switches, the op-amp and the sequencer were all chosen again. The two-range coarse and fine input of the original (section II) is carried over in the second top bacsint_2r, described under Two-range version below.

| quantity | original (section) | bacsint |
|---|---|---|
| supply | 5 V (IV.A) | 1.8 V, 1.62 to 1.98 V |
| reference and output range | 1 V, output 1 to 4.5 V (IV.A, V) | VREF = 0.5 V, output 0.5 to 1.3 V |
| integration time | 200 ns (III.B) | 200 ns slot, SW1 closed for about 195 ns |
| compensation ratio R6/R5 | about 12, from switch on-resistance (III.B) | 4, from res_high_po resistors |
| integrating capacitor | 26 pF, poly-poly (III.A, III.B) | 2 pF, two cap_mim_m3_1 units |
| input resistor Ri | about 490 ohm (III.B) | 19.31 kohm res_high_po at trim code 3, 3-bit trim |
| Precharge end before Sample | about 30 ns, set by gate delays (III.C) | 50 ns, two cycles of a 40 MHz clock |
| switching delay | 7.5 +- 2.5 ns (III.C) | 2 to 12 ns at every corner, 5 ns nominal |
| clock source | 4-bit ring counter with delay elements (III.C) | divide-by-8 counter and 4-state ring on sky130_fd_sc_hd |

## Supply and swing

At 5 V the original reads up to 4.5 V above ground from a 1 V reference. At 1.8 V the output must stay inside the range where the op-amp's second stage keeps its gain, and the input pair must work near the low rail. VREF is therefore 0.5 V, the input spans 0 to 200 mV below VREF, and the Read output spans 0.5 to 1.3 V. The top of that range is 0.5 V below the nominal supply and about 0.3 V below the lowest.

## Gain and timing

The compensation condition of the original (section III.B) makes the sampled charge free of the offset, which sets the gain T/(C (Ri + RSW1)) to 1 + R6/R5 (13 with the values given there). The Read output is taken against X, which sits at VREF + Vos, so a charge free of offset still leaves Vos at the output. bacsint cancels the offset at the Read output instead, where it appears as Vos (G - R6/R5), so R6/R5 equals the gain G. A swing of 0.8 V from an input of 200 mV asks for a gain of 4, so R6/R5 is 4 in place of about 12. Without compensation the offset reaches the output as Vos (1 + G), five times Vos here.

The 200 ns slot is kept. T is the time that SW1 is closed, which is the slot less the non-overlap, about 195 ns. The op-amp's finite bandwidth adds a virtual-ground error of 1/wu to the time constant, 7 to 12 % of the gain, so Ri is set from the measured gain and not from T/RC alone.

## Op-amp

The original does not describe its op-amp in the sections cited. bacsint uses a PMOS-input two-stage Miller op-amp, because the inputs sit at VREF = 0.5 V, close to ground. The input pair is pfet_01v8_lvt (W = 240 um, L = 1 um, 12 fingers) on a 140 uA tail, for headroom at ss_cold and for noise and offset matching. The mirror load is nfet_01v8 at L = 2 um, the second stage runs at 130 uA, and a 4.2 pF Miller capacitor of four MIM units with a res_high_po nulling resistor sets the unity-gain frequency near 32 MHz. The op-amp's open-loop gain misses its 70 dB budget (66.5 dB at out = 1.55 V at tt and 60.0 dB at 1.73 V at ff_hot) and stands in signoff/pending, although the INL is met at every corner. Longer devices in the second stage and the mirror, with a wider PMOS row, reach 70 dB at tt and ss_cold but not at ff_hot, and cost unity-gain frequency and phase margin, so the drawn op-amp is unchanged (doc/failures.rst).

## Resistors and capacitor

C drops from 26 pF to 2 pF, drawn as two cap_mim_m3_1 units of 22.21 um square. Its size is set by noise (8kT/C of Ri over the window is 144 uV at 105 C) and not by the swing. With T fixed and C smaller, Ri rises from about 490 ohm to 19.31 kohm at code 3, drawn in res_high_po (w = 1.41 um) as a fixed segment and three binary trim segments. Extraction added about 114 fF between the plates and about 114 fF on X, and the fixed segment was shortened to restore a gain of 4 on the extracted integrator (doc/failures.rst). It was shortened once more when both tops moved to one op-amp bias point, because the op-amp's GBW enters the gain through the 1/wu term.

Part of that extracted capacitance is not in silicon. Magic's sky130A tech orders the MIM plane after metal4, so it counts metal4 over metal3 under the top plate of every MIM unit at 84 aF/um2, 43.9 fF on one 22.21 um unit extracted alone and 87.8 fF across C, which the top plate shields in silicon. The extracted C is about 4.4 % high, and a part on silicon reads about 4 % more gain at the same code than the benches (3.8 to 4.8 % in the trim-range bench with the count taken off every MIM unit, `make trim-range-silicon`, on the tree of commit 82bdd06). Because Ri was sized to the extracted gain, the trim search picks the code on silicon. The range still reaches a gain of 4 at every corner, but at ff_hot's process and passives the search would then choose code 7, the last code, with a gain of 3.984 (the datasheet's Trim section gives both ends at every corner).

The original sets R6/R5 from the ratio of two transmission gates' on-resistance and keeps that ratio flat against the input level (section III.B). bacsint draws R5 and R6 in res_high_po instead, so that their ratio holds over input level and corner. They come from one 5 kohm res_high_po unit (one unit for R5, four in series for R6), interdigitated with Ri's segments between end dummies. SW5 is four times the width of SW6, so the switch resistances in series keep the same ratio of 4.

## Switches

Every switch is a transmission gate of an nfet_01v8 at L = 0.15 um and a pfet_01v8_lvt at L = 0.35 um. The low-threshold PMOS gives the gates more overdrive at 1.62 V than the standard device would. SW1 is about 200 ohm near 0.5 V. SW2, SW4 and SW7 double the PMOS width for the output side. The original sizes SW5, SW7 and SW8 like SW2 and SW3 so that their channel charges cancel (section III.A). In bacsint SW7 matches SW2 and SW5 matches SW3, while SW8 is half their width. The half-size dummies on SW1 and SW6 are kept, each driven in antiphase, as in the original (section III.A).

## Trim

The original notes that Ri must be adjusted for parasitic resistance and capacitance, and that this adjustment also moves the gain (section III.B). In bacsint, res_high_po varies by about 15 % and the MIM capacitor by about 14 % over the corners, so Ri carries three trim pins in equal steps of 13 % of its nominal value, with code 3 nominal. The step is wider than the corners alone need, because the extracted C counts metal4 over metal3 under each MIM top plate and a part on silicon therefore reads about 4 % more gain at the same code (see the datasheet's Trim section). Because the gain and the compensation both depend on G = R6/R5 = 4, one trim sets both. A part is trimmed once at 27 C and 1.8 V, with one code for all four integrators, and the code is held over supply and temperature. The gain trimmed near 4 at 27 C falls by 5 to 8 % at 105 C, so the top Read output at ff_hot reaches 1.267 V and not 1.28 V (signoff/pending).

## Sequencer

The original clocks its switches from a 4-bit ring counter and delay elements (section III.C). It ends Precharge about 30 ns before Sample, with a precharge time of 170 +- 5 ns, and separates SW2 and SW3 from the Precharge switches by a switching delay of 7.5 +- 2.5 ns. bacsint counts time in cycles of a 40 MHz clock instead. A divide-by-8 counter and a one-hot 4-state ring, written in SystemVerilog and synthesised on sky130_fd_sc_hd, give 200 ns slots, and every phase output comes from a flip-flop, so no decoded phase can glitch. Precharge holds ph_p high for the first six cycles of its slot (150 ns) and ph_p falls at count 6, 50 ns before Sample.

Two cycles less the widest non-overlap of 12 ns leave 38 ns for the loop to settle after C is reversed, which holds the leak through Ri to about 1 % of Vos in the design budget. One cycle would leave 13 ns. Without that settling time the step at X when C is reversed drains about Vos through Ri and the cancellation is lost. The non-overlap comes from a gate-delay generator of two long-channel inverters a chain, about 5 ns at tt, and the specification's range for it is 2 to 12 ns at every corner.

## Two-range version

Section II of the original pairs a coarse and a fine integrator for each channel, with the fine input amplified 16 times off the chip by a low-noise amplifier and a comparator that switches the output to the coarse integrator once the fine output passes a threshold. bacsint_2r keeps that plan: two banks of four integrators on the same phases, the same factor of 16 off the IP, and a comparator against a threshold at the top of the fine range. The original switched at 4.5 V, the top of its linear output, so its coarse output sat at 1.26 V at the switch point (section III.A). bacsint_2r switches at vth = 1.25 V, near the top of its 0.5 to 1.3 V output range, where the coarse output is 0.547 V.

Three things changed. The comparator is clocked, strobed at count 1 of every Read slot on the fine bus alone, and its decision is registered at count 2, so that the range flag rng reaches the ADC with a defined timing and a comparator offset only moves the switch point. The output mux opens at count 0 of every Read slot and closes onto the chosen bus from count 2, so that the 2 pF ADC capacitor never sees a saturated fine bus and moves by at most about 0.8 V between two Reads. The op-amps of both tops run on 7.5 uA units in place of 10 uA, so that eight of them stay within the supply budget, and Ri was shortened by 2.7 % so that the nominal trim code still gives a gain of 4 (see the datasheet).

