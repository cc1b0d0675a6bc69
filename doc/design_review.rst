Design review
=============

The plan was read against the specification before any circuit was drawn, and
each fault found was worked as a concrete case. The table keeps the failing
case, how serious it is, what was changed, and the run that would fail if the
fault came back. Where that run is not built yet, the row says which part
brings it; those parts are on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim that scales a PTAT current has a step that follows absolute
       temperature and npn13G2 area: 8.5 mV at slow_cold and 11.2 mV at
       fast_hot for a 9.35 mV nominal step, and the upward range drops to 4.4%.
     - serious
     - The trim is a resistor ratio taken after the bandgap (trim_ladder), so
       the step is a ratio of rhigh units.
     - trimcode bench, rows trim_step, trim_range_down and trim_range_up, at
       every corner with 12 mismatch samples.
   * - 2
     - With code 10000 as the centre only 15 steps lie above it, and 15 steps
       of 9.35 mV give 4.84%, short of +5%.
     - serious
     - 2.90 V sits midway between codes 01111 and 10000 and the step is
       0.3335% (9.67 mV), so the range is 15.5 steps each way.
     - trimcode bench, rows trim_range_down and trim_range_up.
   * - 3
     - Binary-weighted shorting switches grow the step at the MSB carry
       (01111 to 10000) by the sum of four switch resistances less one.
     - serious
     - A binary tree of switches picks one of 32 taps. No switch carries
       current and every step is one rhigh unit.
     - trimcode bench, row trim_step, with 12 samples at every corner.
   * - 4
     - VBG near 1.17 V lies far above the npn13G2 zero-TC point, so the
       trimmed threshold drifts by about +1.2 mV/K and reaches 2.97 V at 85 C.
     - serious
     - The first bandgap bench sweeps 0, 27 and 85 C at tt and the PTAT ratio
       is set for the flattest VBG. VREF and every tap ratio follow from it.
     - the bandgap temperature bench (benches/blocks), then the trim bench,
       rows trimmed_fall_0c and trimmed_fall_85c.
   * - 5
     - The DVDD12 rising threshold can reach 1.090 V, above the lowest
       DVDD12 in use (1.08 V), so a droop at slow_cold leaves RSTn asserted
       for good.
     - serious
     - Falling threshold at 1.045 V and 10 mV of hysteresis, so the worst
       rising threshold stays near 1.075 V.
     - trim bench, row dvdd12_rise with 12 samples at every corner; sim bench
       with the DVDD12 ramp and droop.
   * - 6
     - At wake-up VREF rises from zero, so each comparator first reports its
       rail good. With AVDD33 10 mV under its threshold RSTn was released for
       over 1 us after a 6 us hold.
     - serious
     - While PD is high, the clamp holds or the start-up hold runs, both tap
       selects sit on the rising tap and both deglitch integrators are held
       asserted.
     - wake bench, row wake_low_rail_held, at 100 mV and 10 mV under the
       falling threshold and inside the hysteresis.
   * - 7
     - The first search decision can read a BOD33 that still reflects the
       fused code, because TM is asynchronous to TCLK. A die at 2.96 V
       untrimmed then keeps its MSB and ends 60 mV high.
     - serious
     - TM enters trim_sar through a two-flop synchroniser on TCLK, the first
       edge after it loads 10000 and each decision comes a full TCLK period
       after the code changed.
     - trim bench with TM rising 0.5 us before a TCLK edge; sar_bench (not
       built yet) with a late threshold model and TCLK phase swept.
   * - 8
     - Nothing held RSTn between the thick-oxide threshold and the point where
       the bias and bandgap regulate, so on a 1 V/ms ramp the release node
       rested on starved comparators for about 300 us.
     - serious
     - power_on_clamp holds the taps, the deglitch and ready asserted at low
       AVDD33 without bias or bandgap, and the start-up hold restarts when it
       lets go.
     - sim bench with 1 ms ramps up and down (rows function_typical and
       function); ramp bench, row reset_held_on_ramp.
   * - 9
     - A default-low level_down passing BOD33 directly reads "good" at
       AVDD33 = 0.5 V.
     - minor
     - level_down carries "good" and "ready" senses, and the BOD flags are
       inverted on the DVDD12 side.
     - sim bench, ramps from 0 V.
   * - 10
     - A PD pulse during the search clears bits and leaves a code that looks
       valid (10001, 47 mV low).
     - minor
     - PD high resets trim_sar.
     - sar_bench (not built yet) with a PD pulse mid-search.
   * - 11
     - The power-down figure left out the leakage of trim_sar's cells.
     - minor
     - The iq bench simulates trim_sar's kit buffers on transistors. The
       synthesised netlist is not simulated yet, so its leakage is still
       missing from the figure.
     - iq bench, rows power_down and power_down_fast_hot.
   * - 12
     - The drift line of the error budget was too low under a PTAT trim.
     - minor
     - Superseded by the ratio trim of finding 1.
     - trim bench, rows trimmed_fall_0c and trimmed_fall_85c.
   * - 13
     - With 4 + 32 npn13G2 units the untrimmed spread uses 82% of the trim
       range.
     - minor
     - 8 + 64 units from the start.
     - trim bench, stretch row untrimmed_fall.
   * - 14
     - The search finished on the fifth edge in one place and the sixth in
       another.
     - minor
     - TCODE is final eight TCLK edges after TM rises.
     - trim bench; sar_bench (not built yet).

A second reading of the plan added two cases, each worked by hand before
anything was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The bandgap had no start-up of its own. With VBG near 0 V the npn
       units carry no current, both amplifier inputs are equal and an offset
       of 2 mV the wrong way can hold VBG at zero. The hold ends, VREF is near
       zero, both comparators report good and RSTn rises on a low rail.
     - serious
     - The bandgap carries a start-up branch that holds the amplifier output
       low, so that the output device lifts VBG until the npn branches conduct
       (about 0.6 V), and then draws nothing. POR and PD preset it, so every
       wake-up and every release of the clamp kicks it.
     - the bandgap start-up design bench at every corner, with a +-10 mV
       amplifier offset in a bench-only copy. A whole-macro wake with the
       offset forced at every corner is not built yet and is on the pending
       list.
   * - 16
     - BOD12 reported a good core rail as low while AVDD33 sat between 1.5 V
       and the clamp's release (about 1.8 V in the plan), and the sim bench
       took its expected states from the same table, so it could not see it.
     - serious
     - The clamp releases below 1.5 V: 1.35, 1.48 and 1.17 V on 1 ms ramps at
       tt, slow_cold and fast_hot (clamp design bench). The expected BOD12
       state between 1.5 and 2.0 V is counted apart in the sim bench, which
       holds AVDD33 at 1.5 V with DVDD12 good and then drooping.
     - sim bench, the project's own row bod12_at_low_avdd33, met at every
       corner. On a 100 us ramp at slow_cold the clamp releases at 1.54 V.
