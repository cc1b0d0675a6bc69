# Comparator decision too slow at 18 mV/us

The first cut sized the second-stage device MGAIN as two copies of the load mirror (2u/20u, m=2), so that it would sink exactly 0.5 uA at the mirror voltage. On an 18 mV/us tap ramp at tt it decided 2.05 us after the tap crossed VREF, against the 1.5 us we can spend.

The cause was stage1. While the rail is good it sits near the tail (1.19 V), and on a fall it must slew about 0.45 V down to MGAIN's threshold, with 80 um2 of NMOS gate on it and only the small early imbalance current of the input pair to do it.

MGAIN is now 2u/2u. Its threshold error is divided by the first-stage gain, so it does not have to match the mirror, and the offset did not move (-0.7 mV). The delay is now 0.83 us falling and 0.69 us rising at tt.
