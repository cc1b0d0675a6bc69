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

## Again with the 60u/4u pair
With the landed amplifier and the extracted bandgap, three of twelve fast_hot
samples stopped in the same way at 16.5 to 17.2 us, 0.5 to 1.2 us after PD
fell, at one of the npn13G2 units on the nq side. Sparse 1.3 in place of KLU
ran those three but stopped two others. A deck saving the bandgap's nodes
showed why that moment is hard: when PD falls, VBP dips to 2.35 V, Mload lifts
VBG to 3.59 V within 50 ns while the start-up holds AMP low, and VBG then takes
about 0.5 us to come back, because the class-A sink had become 2u/8u. The
first amplifier also lifted VBG to 3.54 V (bandgap_startup block bench on the schematic, fast_hot), so the
spike itself is old; it lasted longer. A 1 TOhm shunt on every node
(`.option rshunt=1e12`) let samples 7 and 12 finish and moved VREF by 11 uV at
most, but sample 2 stopped instead, and the lowrail bench stopped at 13.4 us
at fast_hot in the same way.

The sink is now 4u/8u, four times the pull-down of 2u/8u at the same gate
voltage, and VREF no longer overshoots its final value during the start-up
(0.516 V against 0.642 V, bandgap_startup block bench on the schematic at
fast_hot). The extracted trimcode bench then ran all 12 fast_hot samples
(`signoff sim`), and so did lowrail at fast_hot. The bench keeps the
shunt.

## Not the start-up spike alone
A start-up with Mload's gate fed from VBP through a long PMOS, which keeps
VBG under 1.24 V after PD falls at every corner (schematic block bench), was
tried with the extracted drawn bandgap and without the shunt. Sample 6 of the
trimcode bench at fast_hot still stopped at 4.7 us, during the AVDD33 ramp
with PD high and VBG held at 0 V, at an npn13G2 unit on the na side. The
stops in the ramp therefore do not come from the spike, and the shunt stays.
In the sim bench at fast_hot that start-up let RSTn rise to 0.48 V and BOD33
fall to 0.9 V while AVDD33 sat near 1.2 V (about 2,300 wrong points over the
two transients), with the shunt and without it. That has not been traced, so
the filtered start-up was not landed.
