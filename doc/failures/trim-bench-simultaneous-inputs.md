# Trim bench: a TRIM bit lost at the same step as TM

In the first short trim bench, the run at the corner's own temperature set TRIM back to 10000 and raised TM at the same instant, to measure the untrimmed threshold. In some samples one TRIM bit never reached the ladder: trim_sar's code output kept the old bit while the other bits changed, so the untrimmed threshold came out 65 to 130 mV off (tt samples 2 and 12 of a whole signoff run of that revision, schematic; code 11000 seen for 10000). The level shifters were not the cause: in a hand-run deck of the level_up cell alone with mismatch (schematic), they switched in every one of 8 samples at each of the three corners. The lost bit was an input change of the d_cosim instance that fell in the same time step as other input changes.

The bench now changes the TRIM bits 0.2 us apart and raises TM 0.2 us after the last one, and it reads the code that reaches the level shifters at the start of every pass, so that a lost change fails the sample instead of giving a wrong figure. The lost change belongs to the co-simulation, not to the circuit: in the macro the inputs go through kit buffers to trim_sar, whose code output is combinational in TRIM while the search is idle.
