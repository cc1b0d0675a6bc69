# Whole-macro transients stopped at regenerative flips

## Failure
Once every leaf cell worked in its own bench, the whole-macro benches stopped
with "Timestep too small" at a different place in each run. In the first
whole sign-off run 15 of 36 trim sessions, one trimcode sample, and the thresh
and wake benches at slow_cold gave no value. ngspice named an npn13G2 unit of
the bandgap every time, although the bandgap had settled long before.

## Cause
Saving every node up to the stop showed that each one came at a regenerative
flip that the solver reached with a long step: a deglitch Schmitt trigger
after HOLD let go or after a search decision, or the inverter after the
start-up hold's capacitor. With a 1 us maximum step the solver came to the
trip point with steps of 0.04 to 0.15 us, and the first Newton update from
there landed far off. A model evaluated at that iterate returned NaN: with the
kit's self-heating it was the VBIC thermal node, whose limiter bounds the
change per iteration but not the value, and with self-heating off the ramp
bench still ended all-NaN at the hold's inverter. ngspice keeps the last
iterate as the start of the retry, so it never recovers from a NaN.

The npn13G2 unit in the message is not the cause. In ngspice-45 VBIC is the
only model of this kit with a convergence test (PSP and r3_cmc are OSDI
models without one), so it is the one named whatever fails.

An earlier note put the stops down to regenerative nodes with almost no
capacitance. Wire loads of 2 to 5 fF on those nodes are estimated layout and
stay, but they did not stop the failures: the step did.

## Fix
The step alone was not enough. With a 50 ns maximum step the sim bench still
stopped at slow_cold where the AVDD33 deglitch let go on a slow ramp, and one
trim session at slow_cold stopped where the DVDD12 deglitch let go on a TM-high
ramp, both at steps of 20 to 35 ns. The deglitch now reads its integrator with
a plain inverter of the same long devices instead of a Schmitt trigger, as the
start-up hold already did. The integrator ramps at a fixed slope whichever way
it goes, so the inverter passes its threshold once and needs no hysteresis,
and there is no regenerative flip left in the path.

Every transient of the whole macro takes a 50 ns maximum step as well. The failing
sessions finished with 20 ns, with thresholds equal within 0.03 mV. The slow
ramps of the sim bench were tried with 0.2 us and stopped at tt where the
deglitch let go at 2.99 V, so they take 50 ns too. Solver options (KLU, rshunt, cshunt, gmin, abstol,
reltol 1e-3, trap integration) and self-heating off only moved the stop.

With the Schmitt trigger gone, a 200 ns limit was tried again. On the
schematic netlists the sim, lowrail, ramp, wake, detect, thresh and iq
benches ran to the end at tt, slow_cold and fast_hot with it, with thresholds
within 0.1 mV of the 50 ns runs, and three trim sessions gave every figure
within 0.01 mV. It saved less than a tenth, because events and not the limit
set most of the time points (doc/cpu_budget.md). With the drawn cells
extracted, though, trimcode stopped in 2 of 12 fast_hot samples during the
start-up with 0.2 us steps, so the whole-macro benches keep the 50 ns limit
that ran every sample of the last whole run, and trimcode gets breakpoints
every 25 ns while its cells start.

The small step costs about 17 ms of CPU a time point on an idle core, more on
a loaded one, so the benches were shortened to pay for it. Falling thresholds
come from a fall and a rise at 5 or 10 mV/us with TM high, where the
hysteresis does not act, and the mean of the two trips cancels the
comparator's lag. Several measurements share one power-up where the
temperature allows, and the sim sequence is split into two power-ups.

Every run named in this note is a whole-macro run on the schematic netlists,
in a whole `signoff run` or in `signoff sim` of one bench.
