# deglitch: whole-macro transients stopped when the start-up hold ended

## Failure
Every whole-macro bench stopped with "Timestep too small" at the moment the
start-up hold ended. ngspice named an npn13G2 unit of the bandgap, but the
bandgap had settled long before. The nodes that moved at the failing time
were the Schmitt triggers of the two hold timers, one in each deglitch
instance, which flipped at the same instant because the instances were
identical.

## Cause
Two identical regenerative flips, fed by the same bias line, happened in the
same time step. Making the two timer capacitors differ by a few percent let
the same bench run to the end, which pointed at the pair rather than at
either circuit. A 5 fF load on each trigger output and other solver options
(rshunt, gmin, abstol) only moved the failure around.

## Fix
The timer moved out of deglitch into its own cell, startup_hold, and the macro
now has one timer whose HOLD drives both comparators and both deglitch
integrators. That is also the better circuit: one release time for both rails,
and one timer's current and area instead of two. Each trigger output keeps a
5 fF estimated wire load, and the benches use Gear integration of order 2 with
the KLU solver.
