# bandgap: a long mirror that left the input pair no headroom

This happened in the first attempt at a larger bandgap amplifier (80u/5u pair, 4u/32u mirror), which was set back (doc/bandgap_spread.md).

Figures here come from the bandgap schematic with the bias cell, read at the end of a start-up transient. To cut the amplifier's offset, the input pair went to 80u/5u and the NMOS mirror first to 2u/40u, so that its gm would fall to a fifth of the pair's. At 0.65 uA a side and fast_hot that mirror needs 1.07 V of gate voltage, while the pair's tail sits at only 1.09 V (VBE of the npn8 side, 0.52 V, plus a weak-inversion VSG of 0.57 V). The input devices were left with 23 mV across them, in triode, and VBG moved from 1.042 to 1.064 V.

The mirror is now 4u/32u (128 um2 a device). Its gate sits at 0.85 to 0.92 V over the corners, the pair keeps 0.17 V at fast_hot and 0.37 V at tt, and its gm is 3.0 uS against the pair's 10 uS, so its threshold mismatch still counts for only a third at the input. The class-A sink Mout is two mirror units, so the amplifier output rests at the mirror's level and adds no systematic offset.

The same slip came back in the second attempt. A 2u/24u mirror (W/L 1/12) put
its gate at 0.94 V at fast_hot against a tail of 1.03 V, the pair kept 0.1 V,
and VBG fell from 1.041 to 1.013 V at fast_hot on the schematic block bench (bandgap_loop
operating point), which would have moved the untrimmed threshold by -2.7% at
that corner alone. The landed mirror is 3u/24u, W/L 1/8 like the 4u/32u above,
with its gate at 0.84 V and 0.19 V left for the pair at fast_hot.
