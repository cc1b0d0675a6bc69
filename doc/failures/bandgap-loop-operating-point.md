# loop bench: no operating point with the larger amplifier

This happened in the first attempt at a larger bandgap amplifier (80u/5u pair, 4u/32u mirror), which was set back (doc/bandgap_spread.md).

With the 80u/5u pair and the 4u/32u mirror, the loop bench's operating point failed at tt and slow_cold: direct Newton, gmin stepping and source stepping all failed, and ngspice's fallback transient operating point settled in the bandgap's zero-current state. The AC run then gave a loop gain of -54 dB and no unity crossing, so the phase margin was not measured. The old 20u/2u pair converged without help. The higher first-stage gain (about 1700 against 375) makes the Newton path from the all-zero start harder.

A nodeset with VBG at 1.05 V and the start-up node at 0 V helped at first, but it failed again at tt once the class-A sink was shortened, and larger nodesets converged at one corner and failed at another. The bench now puts a 1 TOhm shunt on every node (`.option rshunt=1e12`), which gives the start-up node, touched only by off devices, a path to ground and adds at most 1 pA anywhere. The operating point is then found at every corner with no nodeset, and the margin on the extracted cell is 103 degrees at tt, 109 at slow_cold and 96 at fast_hot.

The landed amplifier (60u/4u pair, 3u/24u mirror) met the same problem with
the bench back on its first form and KLU: no operating point at tt and
slow_cold, and the shunt alone did not help. With Sparse 1.3 the gmin stepping
finds it at every corner with no shunt and no nodeset, so the bench now asks
for `.option sparse` (`signoff sim`, extracted cell: 65 to 75 degrees).
