# trim_ladder: sections sized from the symbol formula came out long

The top and bottom sections were first sized from the resistance formula in the rhigh symbol, to 284.35 tap units each. In simulation the kit's rhigh subcircuit (head and end terms) put them at 288.0 units. The step was then 0.3295% (9.55 mV at 2.90 V) and the range 5.107% each way, which leaves almost no room for mismatch against the 5% limit.

The segment length was scaled from the simulated ratio, from 178.4u to 176.13u. Section lengths should be checked in a trim_ladder_codes run, never taken from the formula alone.
