# bandgap: phase margin lost to the larger input pair

This happened in the first attempt at a larger bandgap amplifier (80u/5u pair, 4u/32u mirror), which was set back (doc/bandgap_spread.md).

With the 80u/5u input pair and the 7u x 7u Miller capacitor that the 20u/2u pair had used, the loop bench gave 48 degrees of phase margin on the schematic and 50 degrees on the extracted cell at tt, against 96 to 106 degrees before. Each input device now puts about 1.8 pF on its input node. On the nb side that node sees Rptat plus the npn64 branch, about 70 kOhm, so a pole sits near 1.2 MHz, just above the loop's unity-gain frequency of 0.75 to 0.86 MHz.

Cc is now 14u x 14u. The unity-gain frequency drops to 0.43 to 0.47 MHz, and with the short class-A sink of the next note the margin on the extracted cell is 103 degrees at tt, 109 at slow_cold and 96 at fast_hot (signoff sim, loop bench). The bandgap start-up design bench still settles VBG within 0.5% in 3.3 to 6.5 us after PD falls, including a 10 mV amplifier offset either way.
