# deglitch: Schmitt crowbar current while the timer counts

The first cut read both capacitors with Schmitt triggers of w=0.5u l=0.5u PMOS and w=0.3u l=0.5u NMOS devices. The timer capacitor ramps at only IU/4, so its Schmitt spends several microseconds with the input between the thresholds, and the cell drew 1.8 uA on average while the timer counted at tt (deglitch_timing, 6 to 10 us after POR falls).

The Schmitt triggers now use w=0.3u l=3u PMOS and w=0.3u l=6u NMOS devices. The average current while counting dropped to 0.23 uA at tt (0.13 uA at slow_cold, 0.40 uA at fast_hot), the thresholds stayed near 0.6 and 0.4 of AVDD33, and the settled current is leakage only (about 2 pA at tt). The capacitors were trimmed afterwards to centre the hold and deglitch times.

The timer later moved into its own cell, startup_hold, and its trigger became a plain inverter of the same long devices, because the timer only ramps up (see regenerative-loops-convergence.md). The integrator keeps its Schmitt trigger.
