# bandgap: BOD12 asserted when AVDD33 steps up from 1.5 V

This happened in the first attempt at a larger bandgap amplifier (80u/5u pair, 4u/32u mirror), which was set back (doc/bandgap_spread.md).

The sim bench holds AVDD33 at 1.52 V with DVDD12 good, then raises it to 3.135 V in 10 us. At slow_cold BOD12 went high for about 9 us during that rise although DVDD12 stayed at 1.08 V, and the row bod12_at_low_avdd33 counted 783 wrong points. The first release passed the same case.

A block bench of the bandgap schematic (bias, bandgap, trim ladder at code 10000) through the same step at slow_cold showed VBG moving by +21 and -15 mV, against +4 and -2 mV with the first amplifier. The AVDD33 step pushes extra current from Mload into VBG, and the amplifier corrects it by moving AMP, which drives the gate of the class-A sink Mout. Mout had been two mirror units, 8u/32u, so AMP carried 256 um2 of gate, and with the loop now crossing near 0.5 MHz VBG stayed off for several microseconds, longer than the deglitch. A larger VBG moves the DVDD12 threshold up by the same ratio, past 1.08 V. A larger Cc or a smaller input pair changed the excursion by under 1 mV.

In that attempt Mout became 2u/8u. It has twice the mirror's W/L at twice its current, so AMP still rests at the mirror's level and adds no systematic offset, but its gate is 16 um2. VBG now moves by +9 and -7 mV through the step in the block bench.
