# Whole-macro transients stopped at every regenerative flip

## Failure
Once every leaf cell worked in its own bench, the whole-macro benches stopped
with "Timestep too small" at a different place in each run. ngspice named an
npn13G2 unit of the bandgap every time, but the bandgap had settled long
before. Saving every node up to the failing time showed what actually moved:
the Schmitt trigger of a start-up hold timer in one run, the hysteresis loop
of power_on_clamp in another. A small deck of clamp, bias, bandgap and ladder
on a 1 ms ramp down reproduced it in seconds, at the clamp's trip.

## Cause
The internal nodes of those loops carried only the gates and drains of
0.3 um devices, so a flip had almost no node capacitance and the solver could
not follow it even at the smallest step. Two identical timers flipping in the
same step made it worse. The solver options we tried (KLU, rshunt, cshunt,
gmin, abstol, reltol 1e-3) only moved the failure, and KLU brought failures
of its own in the small deck. Turning the npn13G2 self-heating off
(selft=0) was tried too, because the solver always named an npn13G2 unit.
It made things worse: with it, a 100 us ramp stopped at the end of the
start-up hold, and with the kit's default it ran through. The units keep
the kit's thermal network.

## Fix
Every node inside a regenerative loop now carries an estimated wire load,
5 fF where it is routed (clamp, level_up outputs, trigger outputs) and 2 fF
inside a trigger stack, as it will in layout. The macro has one start-up
hold timer (startup_hold) instead of one in each deglitch instance, and the
timer reads its capacitor through a plain inverter, because it only ramps up.
The benches use Gear integration of order 2 with the default sparse solver.
