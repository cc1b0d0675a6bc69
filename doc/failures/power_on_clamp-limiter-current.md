# power_on_clamp: long-channel limiters drew too much and lost the level at fast_hot

The first detectors limited their branch currents with long sg13_hv devices whose gates saw the whole supply (a w=0.3u l=60u NMOS leaker on AVDD33, a w=0.3u l=100u PMOS load on VSS). At 3.3 V those devices are in strong inversion and the clamp drew 1.9 uA at tt. Lengthening them to l=500u brought the current down to about 120 nA, but then the limiters only conducted once AVDD33 was well above their own threshold. Below that everything ran in weak inversion and the trip became a ratio of leakage currents. The release level moved from 1.0 V at tt to about 0.5 V at fast_hot, and at tt POR did not rise at all on one sizing. These runs were made in exploratory decks outside the repository.

The clamp now senses Vsg of a diode-connected PMOS (M2) plus Vgs of a weak NMOS (M4), with the branch current set by a 20 MOhm rhigh resistor (R1) and the load of M4 a 1:5 mirror of M2. The current is then about (AVDD33 - 0.75 V) / R1 x 1.2, which is 144 nA at tt and 3.3 V. The resistor costs area (w=0.5u, l=6.8 mm), and the level still tracks the MOS thresholds: 1.26 V at tt, 1.40 V at slow_cold and 1.05 V at fast_hot on the 1 ms ramp.
