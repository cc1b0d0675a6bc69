# Comparator nodes floating in power-down

In power-down the bias cell takes VBP to AVDD33 and VBN to VSS, so every current source in the comparator is off and stage1 and stage2 are left to leakage. The first cut had nothing else on them. With both inputs at 0 V, stage2 settled near mid-rail at AVDD33 = 1.5 V and tt, and the output buffer drew 91 nA. A DC sweep of AVDD33 at fast_hot found up to 9.7 uA of buffer crowbar between 2.7 and 3.2 V.

Off-state leakers (devices with Vgs = 0) only moved the problem. Which way a node drifts depends on the corner. At slow_cold the NMOS leakage won, and at fast_hot a comparator that entered power-down with OUT high took about 1 ms to drift through mid-rail, with a 42 uA crowbar peak on the way.

The fix uses HOLD, which is high for the whole of power-down. A weak PMOS (MKEEP, 0.5u/80u), switched in by the inverse of HOLD, pulls stage2 up, and a footer on VBN (MFOOT) cuts the MGAIN path when the bias is off, so nothing fights it. Entering power-down with OUT high now takes stage2 high at once, and the current then settles at 0.1 pA at slow_cold and 72 pA at fast_hot. MKEEP sources under 1 uA, while MGAIN can sink several uA, so OUT still follows the rising tap while HOLD is high. The cost is up to 0.5 uA extra during the start-up hold while the rail is good.

The first version used one long PMOS as both pull-up and switch. When HOLD fell, the channel charge of its 40 um2 gate kicked stage2 up, and OUT fell at the release, just as the deglitch starts to count. The 100 mV/us detection that followed in divider_hyst read it as a delay of -1.23 us. The long device now has its gate on VSS, and a small 0.5u/0.5u switch in series with it does the switching. divider_hyst checks that OUT stays high through the HOLD release (lowest OUT 3.017 V at every corner).
