# trimcode stopped at one sample's power-up

## Failure
The trimcode bench (bias, bandgap and trim ladder through all 32 codes)
stopped with "Timestep too small" at 1.5 us in fast_hot mismatch sample 11,
during a 3 us AVDD33 ramp from 0 V with a 0.2 us step limit. The other 35
samples ran, so the three trim rows had no value at that corner.

## What was tried
1. PD and the code levels taken from the supply ramp instead of fixed
   sources. Three tt samples stopped instead, so it was taken back.
2. No ramp at all: AVDD33 up from the operating point and the cells started
   by PD. ngspice found no operating point with PD high in 4 of 12 tt samples,
   even with gmin and source stepping, so that was taken back too.
3. AVDD33 rises in 15 us and PD falls at 16 us. Sample 11 at fast_hot ran
   (28 s, the same deck by hand from the failing run's folder), but with the
   drawn cells extracted, samples 1 and 8 at fast_hot stopped at 4.7 us, in
   the ramp, with the same message.

## Fix
The start-up needs short steps, the code sweep does not. A 50 ns limit on
the whole run let samples 1 and 8 finish (133 and 137 s on a loaded machine)
with the same figures as breakpoints every 25 ns during the first 18 us and
0.2 us after (62 and 64 s): largest step 9.815 and 9.866 mV, equal to 0.1 uV.
The bench keeps the slower ramp and takes the breakpoints.
