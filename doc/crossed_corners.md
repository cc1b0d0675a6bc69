# Design benches at the crossed corners

The sign-off corners pair slow transistors with the cold end and the low
supply, and fast ones with the hot end and the high supply. The specification's
ranges also allow the crossings, so every design bench in benches/blocks was
run once at three of them with `make -j8 crossed` (logs in build/crossed/).
These runs are outside CI and on the schematic netlists.

| Corner | MOS | Passives and npn | Temperature | AVDD33 / DVDD12 |
|---|---|---|---|---|
| fast_hot_low | ff | bcs | 85 C | 3.135 / 1.08 V |
| slow_bcs | ss | bcs | 0 C | 3.135 / 1.08 V |
| fast_wcs | ff | wcs | 85 C | 3.63 / 1.32 V |

All 33 runs finished. What they showed:

| Block | fast_hot_low | slow_bcs | fast_wcs | Against |
|---|---|---|---|---|
| bandgap loop phase margin | 100 deg | 100 deg | 111 deg | at least 45 deg |
| bandgap start-up after bias, worst offset | 0.39 us | 0.37 us | 0.54 us | wake-up 20 us |
| trim ladder largest step | 9.70 mV | 9.70 mV | 9.66 mV | at most 10 mV |
| trim range down / up | 5.18 / 5.18 % | 5.18 / 5.18 % | 5.16 / 5.16 % | at least 5 % |
| comparator decision delay, 18 mV/us | 0.87 us | 0.85 us | 0.88 us | detection 5 us in all |
| deglitch after hold / fall / rise | 1.0 / 1.24 / 1.03 us | 1.0 / 1.21 / 1.04 us | 1.39 / 1.71 / 1.42 us | detection 5 us in all |
| divider hysteresis, AVDD33 | 66 mV | 66 mV | 66 mV | 40 to 80 mV |
| DVDD12 rising threshold (ideal VREF) | 1.071 V | 1.071 V | 1.071 V | at most 1.08 V |
| power_on_clamp release, 1 ms / 100 us ramp | 1.00 / 1.04 V | 1.40 / 1.44 V | 0.94 / 1.00 V | under 1.5 V |
| level_down OUT, 1 us DVDD12 ramp, AVDD33 up | 0.034 V | 0.100 V | 0.035 V | RSTn at most 0.1 V |

At first one block missed there. At slow_bcs (slow transistors with the
low-resistance passives) power_on_clamp let go at 1.56 V on a 1 ms ramp and
1.62 V on a 100 us ramp, above the 1.5 V from which the outputs must be right,
so BOD12 would have stayed asserted up to that level. Its mirror PMOS are now
4 um long and its sense NMOS 1u/4u, and the clamp row above comes from
power_on_clamp_ramp run again at the crossed corners after that change (the
other rows are from the first `make -j8 crossed`). level_up_check was run
again there too, after the level shifters' input inverters went to thick
oxide, and finished at all three. At fast_wcs the clamp now lets go at
0.94 V on the slow ramp, a little below the 1.0 V aimed at, and its active
current is 0.23 to 0.31 uA at the crossed corners.

The level_down output reaching 0.100 V at slow_bcs is not a miss by itself,
because reset_driver after it holds RSTn lower, but the margin is small.
