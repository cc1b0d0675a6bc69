# loop bench: no operating point with the larger amplifier

With the 80u/5u pair and the 4u/32u mirror, the loop bench's operating point failed at tt and slow_cold: direct Newton, gmin stepping and source stepping all failed, and ngspice's fallback transient operating point settled in the bandgap's zero-current state. The AC run then gave a loop gain of -54 dB and no unity crossing, so the phase margin was not measured. The old 20u/2u pair converged without help. The higher first-stage gain (about 1700 against 375) makes the Newton path from the all-zero start harder.

The bench now gives ngspice a nodeset with VBG at 1.05 V and the start-up node at 0 V. Larger nodesets, with the amplifier and bias nodes too, converged at one corner and failed at another, so only the two nodes that pick the running state are set. The operating point is then found at every corner.
