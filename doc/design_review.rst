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
     - trim bench with TM rising 0.5 us before a TCLK edge; sar_bench with a
       die model that answers 8.5 to 9.9 us late and TM's edge swept over
       twelve TCLK phases (row logic_bench).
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
     - sar_bench with PD and TM pulses after edges 3 to 9 of a search (row
       logic_bench).
   * - 11
     - The power-down figure left out the leakage of trim_sar's cells.
     - minor
     - The iq bench simulates trim_sar's kit buffers with the macro, and the
       synthesised gate netlist of trim_sar (yosys on the kit's cells) in
       power-down in a deck of its own, whose current it adds.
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
     - trim bench; sar_bench checks TCODE 00000 up to the seventh edge and
       the result from the eighth (row logic_bench, and the fault
       trim_sar_single_sync that shows it one edge early).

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
     - the offset_start bench: the whole macro's cold start with a +-10 mV
       amplifier offset forced on the amplifier's input devices at every
       corner (rows offset_start_settle and offset_start_vbg).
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

The first cut was then run whole and read node by node where it stopped, and
the plan for the work after it was read once more. These are the cases found,
with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - ngspice stopped at regenerative flips (deglitch triggers, the start-up
       hold's inverter) reached with 0.04 to 0.15 us steps. A model evaluated
       at the far Newton iterate returned NaN and the run never recovered:
       15 of 36 trim samples, thresh and wake at slow_cold gave no value.
     - serious
     - The deglitch reads its integrator with a plain inverter instead of a
       Schmitt trigger, so no regenerative flip is left in that path, and the
       whole-macro transients take a 50 ns maximum step (0.1 us on the slow
       ramps of the sim bench). The benches were shortened to pay for it.
     - a whole ``signoff run`` with no stop or time-out at any corner or
       sample.
   * - 18
     - The whole run took 6.1 CPU-hours, and the sim bench at slow_cold ran
       past its 30 minutes, so the run ended SIGNOFF FAIL.
     - serious
     - Thresholds where the hysteresis does not act come from a fall and a
       rise at 5 or 10 mV/us with TM high, several measurements share one
       power-up, and the sim sequence is two short power-ups. A DC sweep is
       no way out, because d_cosim's outputs stay 0 in DC.
     - the CPU and wall time of the whole run, which the README gives. A
       whole ``.ci/run`` took 70 minutes on 8 cores and 8.7 CPU-hours, so the
       3 CPU-hour budget is not met; the 36 trim sessions alone took 6.1.
   * - 19
     - With AVDD33 at 0 V and DVDD12 ramping, RSTn followed DVDD12 (0.29 to
       0.58 V) and both BOD flags read good. level_down's thick-oxide PMOS
       could not lift its inner node before the thin-oxide inverter after it
       already worked. The function check judged only above DVDD12 = 0.95 V
       on a 0.1 us grid.
     - serious
     - level_down's inner node rests at DVDD12 through a thin-oxide keeper
       and a coupling capacitor, so OUT is low unless IN pulls it down. The kit
       output gates gave way to reset_driver and flag_driver, skewed toward
       their asserted level, because below their thresholds the kit gates rest
       near half of DVDD12. The function check judges every simulated point
       relative to DVDD12.
     - lowrail bench (DVDD12 ramps of 1 us, 100 us and 1 ms, AVDD33 at 0 V
       and at the corner level), rows reset_at_low_dvdd12 and
       flags_at_low_dvdd12; sim bench, rows function_typical and function.
   * - 20
     - With DVDD12 absent and AVDD33 up, the level_up outputs sat at 0.56 to
       0.97 V: the macro drew 6.6 uA from AVDD33 and the comparators saw TM
       high.
     - serious
     - The PD shifter (level_up_pd) has a weak pull-up that rests it in
       power-down without DVDD12, and the other six shifters are reset from
       pd33, so TM and the code read low.
     - iq bench, rows no_dvdd12_current (tt) and no_dvdd12_current_corners
       (printed at every corner), DVDD12 falling while the macro runs.
   * - 21
     - A hysteresis taken from a tap ratio would be arithmetic, and a tap
       select that never switches would still report 60 mV.
     - serious
     - The hysteresis and the DVDD12 rising threshold always come from a real
       crossing with TM low, the lag taken from a TM-high pair.
     - thresh and trim benches.
   * - 22
     - A bench-only copy of the bandgap netlist, with a source on one input,
       forced the amplifier offset. Such a copy goes stale.
     - minor
     - The offset is forced by moving the threshold of the na input device
       with ``alter`` on the netlist itself, in the whole macro and in the
       bandgap start-up design bench. The offset_start bench finds that
       device's fingers in the netlist it simulates, so the drawn bandgap's
       extracted fingers get the offset too.
     - offset_start bench, rows offset_start_settle and offset_start_vbg,
       at every corner.
   * - 23
     - New measurement code (short-ramp thresholds, low-rail RSTn, the
       current without DVDD12) had no tests.
     - minor
     - Each has a known answer, both orders where it picks a worst, and a
       missing or garbled input that must fail.
     - pytest in ``make test``.

   * - 24
     - At slow transistors with low-resistance passives (slow_bcs, a crossed
       corner) power_on_clamp let go at 1.56 V on a 1 ms ramp and 1.62 V on a
       100 us ramp, above the 1.5 V from which the outputs must be right, so
       BOD12 would have stayed asserted up to there.
     - serious
     - The clamp's mirror PMOS went from 2 to 4 um long and its sense NMOS
       from 0.3u/10u to 1u/4u. It now lets go at 1.40 and 1.44 V at slow_bcs
       and at 0.94 V (1 ms) at fast_wcs.
     - power_on_clamp design bench at every sign-off and crossed corner
       (``make -j8 crossed``, outside CI); sim bench, rows function and
       bod12_at_low_avdd33.
   * - 25
     - The power-down current at fast_hot was 658 nA against the 30 nA goal.
       The d_cosim bridge drove a high code bit at a fixed 1.08 V into a kit
       buffer on 1.32 V, which drew 0.51 uA, and the bench's output loads
       were counted as the macro's.
     - minor
     - The bridge's high level is the corner's DVDD12 and the loads run from
       a copy of DVDD12. The level shifters' input inverters and
       flag_driver's pull-down are thick oxide. What remains is mostly the
       kit logic around the trim controller (doc/failures).
     - iq bench, row power_down_fast_hot (a stretch goal, printed);
       benches/blocks/pd_leakage.sp gives the breakdown by cell.
   * - 26
     - One mismatch sample of the trimcode bench stopped in ngspice during a
       3 us AVDD33 ramp at fast_hot.
     - minor
     - AVDD33 rises in 15 us, PD falls after it, and breakpoints every
       25 ns keep the step short while the cells start.
     - trimcode bench at every corner with 12 samples.
   * - 27
     - The trim bench's pass started at 2.93 V, sized for thresholds near
       2.895 V. A sample trimmed to TCODE 00000 at 2.927 V never saw its
       comparator decide "good", so its session gave no value.
     - serious
     - The pass starts at 2.99 V and falls to 2.81 V, so the whole
       2.857 to 2.943 V window and the lag lie inside it.
     - trim bench, every trim row, at every corner and sample.

The plan for the second release (every die well inside its trim range, the
core-domain logic asleep, the whole macro drawn, standby sampling) was read
once more against the specification and the built first release, and the
first release itself was read as a design review reads it. Rows 28 to 38 are
those cases. Where the part that fixes a case is not built yet, the row names
the part; those parts are on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A sample strobe copied from the deglitch races the good rail's own
       deglitch by the comparator's delay (0.7 to 0.8 us at tt), so a good
       rail is captured bad at every standby sample, and the hand-over on
       STBY falling pulses RSTn.
     - serious
     - The strobe's integrator is twice the deglitch's, and the hand-over
       waits for the same strobe.
     - standby sampling, not built: standby_thresh and standby_modes, and a
       planted fault that sets the strobe back to the deglitch's.
   * - 29
     - A standby sample can start and never end: held good at slow_cold,
       AVDD33 sags to 1.3 V, the clamp holds POR, ready never rises, nothing
       is captured and RSTn stays released.
     - serious
     - A window timer on the DVDD12 side ends every window, a window without
       ready or strobe counts as bad, and avdd_present clears the held
       states.
     - standby sampling, not built: standby_detect with a 1 V/ms fall to
       1.3 V held for three periods.
   * - 30
     - A power-gated trim_sar wakes unreset when TM is high: a PD pulse
       mid-search brings the rail back with TM high and PD low, and the search
       resumes from random flops, up to 145 mV off with a valid-looking TCODE.
     - serious
     - SW_READY from the always-on side (logic_header) holds every flop on
       DVDD_SW in reset until 0.63 to 2.7 us after PD falls, whatever TM is.
       The rail itself is up within 12 ns.
     - sar_bench (row logic_bench): Icarus wakes four times with every flop
       and input unknown while the rail is down and compares each search
       with a clean one, and the Verilator bench pulses SW_READY;
       benches/blocks/logic_header_wake.sp. Whole run at 63973b4: 0
       failures, 0 unknown outputs.
   * - 31
     - Standby entered without a finished continuous wake: PD falling with
       STBY high would release RSTn only after two samples (1 to 4 ms against
       the 20 us wake limit), and held states that power up random release
       RSTn at once.
     - serious
     - PD falling, DVDD12 rising and TM falling start as if STBY were low, and
       the held states rest at bad from DVDD12 = 0 V up.
     - standby sampling, not built: the wake rows and the low-rail DVDD12
       ramps with STBY high.
   * - 32
     - The CPU budget does not close with 16 + 256 npn13G2 units (41% more
       time a point) and two whole timer periods for the standby current.
     - serious
     - The npn13G2 array stays at 8 + 64 units, because the amplifier was the
       term that set the untrimmed spread (doc/bandgap_spread.md). Standby
       current will come from one window's charge plus the asleep current.
     - the wall and CPU time of each whole run and of each bench, in
       doc/cpu_budget.md.
   * - 33
     - The area budget was short: the routed trim_sar is already 8,219 um2,
       and the standby timer's capacitor had no line.
     - minor
     - Budget redone at 100,000 um2 for the whole macro.
     - the drawn macro, not built: its configuration prints the area and the
       LEF size.
   * - 34
     - With the header opened only in power-down, trim_sar and its buffers
       would leak through every standby sleep, about 1 uA at fast_hot.
     - minor
     - The header's control is one node, SLEEP. Today PD alone drives it, and
       standby will drive it between samples too. In power-down trim_sar's
       cells and buffers now draw 0.23 nA at fast_hot, and the whole macro
       6.2 nA at fast_hot against the 30 nA goal and 0.46 nA at tt (whole
       run at 63973b4, extracted drawn core).
     - iq bench, rows power_down and power_down_fast_hot, with the gate
       netlist behind its header; standby_iq once standby is built.
   * - 35
     - Code-line pull-downs driven from pd33 would fight trim_sar's powered
       buffers at every standby sleep (microamps a bit).
     - minor
     - output_clamp holds the code lines and TCODE at 0 V from SLEEP, the
       header's own control, so a clamp is on only while the buffers are
       off.
     - iq bench (power-down with TRIM = 10000), whole run at 63973b4;
       standby_iq with TRIM = 11111 once standby is built. SEARCH, which
       also drives an AVDD33 shifter, is clamped the same way.
   * - 36
     - At slow_cold VBG is within 0.5% only 7.5 us after wake, where the
       hold ends at 7.4 us. A held-good rail in standby sits on its falling
       tap with no margin, and 0.5% is 14.5 mV against a 5 mV limit.
     - serious
     - A longer hold in standby, so that VBG is within 0.1% at the decision.
     - standby sampling, not built: standby_thresh at slow_cold with 12
       samples.
   * - 37
     - A single sg13_hv NMOS gated by AVDD33 lets go near 0.4 to 0.5 V, not
       1 V, which is 500 us late at 1 V/ms.
     - serious
     - avdd_present is a stacked sense that trips near 1 V with no static
       current.
     - standby sampling, not built: standby_detect with collapses at 1 V/us
       and 1 V/ms.
   * - 38
     - The bandgap amplifier's input pair is 40 um2 a device and its mirror
       2u/4u, about 2.6 mV of offset at the input, which reaches VBG ten
       times over. The untrimmed threshold spread 2.8% sigma at tt, and
       slow_cold sample 5 ended its search at 00000 and trimmed to 2.941 V at
       85 C, 2 mV inside the limit.
     - serious
     - The pair is 60u/4u (240 um2 a device) and the mirror 3u/24u, with
       a 4u/8u class-A sink. On the schematic the
       amplifier's share fell from 2.5% to 0.51% sigma at tt and the whole
       bandgap from 2.47% to 0.99% (make spread); the npn13G2 array, now the
       largest term, stays at 8 + 64. A first attempt with a 400 um2 pair
       and a 4u/32u mirror was set back (doc/bandgap_spread.md). The larger
       pair needed a longer start-up hold (startup_hold timer 18u x 18u),
       because VREF settled after the hold at fast_hot. divider_avdd lost
       one fine unit, which centres the untrimmed threshold over the
       corners. In the whole run at 4c5e3a9 the untrimmed threshold spread
       0.84 to 1.11% sigma, all 36 samples within 3% and every search 7 to
       18; one trimmed sample lay 0.7 mV outside the +-20 mV target. The
       search now ends on the nearer code, because SEARCH shorts one fine
       unit of divider_avdd while it runs. In the whole run at 63973b4
       (extracted drawn core) the untrimmed threshold spread 0.67 to 0.91% sigma, every search ended 10
       to 21, and every trimmed threshold lay within 15 mV of 2.90 V at 0,
       27 and 85 C.
     - trim bench at every corner with 12 samples: untrimmed_fall and
       trim_code_margin (printed), the trimmed rows; thresh bench, row
       untrimmed_nominal and its planted fault (Rptat units drawn 51.6 um);
       wake bench, row wake_low_rail_held, for the hold.

The Verilog-A model has rows of its own on its threshold and hysteresis
(model_threshold and model_hysteresis), because a fault in a block moves the
model and the transistors together and model agreement alone cannot see it;
the hysteresis fault of divider_avdd is planted a second time against
model_hysteresis. ``make trim`` runs on the extracted netlists of the drawn
cells, as sign-off does.

The whole run must finish within 90 minutes on this 8-core machine. The run at
63973b4 took 86 minutes, part of it shared with design runs of our own, and
doc/cpu_budget.md records where the time goes and what was tried.
