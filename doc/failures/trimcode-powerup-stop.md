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
3. AVDD33 rises in 15 us and PD falls at 16 us. Sample 11 at fast_hot runs
   (28 s, the same deck by hand from the failing run's folder), and so does
   a 50 ns step limit on the 3 us ramp (59 s). The slower ramp is kept.

## Fix
The slower ramp. With it all 36 samples of the extracted drawn cells ran
(`signoff sim` of trimcode at the three corners); sample 11 at fast_hot gives
a largest step of 9.85 mV and ranges of 5.20 %.
